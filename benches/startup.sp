jamrect cold start
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp

* discharged 20 pF into 10 uA, 6 us
.param iload=10u
.param t_stop=6u
.include benches/lib/cold_start.sp
.end
