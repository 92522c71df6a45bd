jamrect cold start at low power
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp

* discharged 20 pF into 2 uA, until 1 us after the first frame's keep
* At tt the halves join about 26 us in, from empty, and the first frame keeps at about
* 32 us (start_low, tt, extracted core).
.param iload=2u
.param t_stop=45u
.include benches/lib/cold_start.sp
.end
