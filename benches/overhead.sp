jamrect control overhead
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/controller.sp

* RF absent, VRECT held by a supply under both clamp thresholds
* The logic draws its 0.5 uA estimate here, until its netlist of kit cells is simulated.
rant ant 0 50
xmn ant rfin 0 mn
vrect_supply vrect_src 0 1.8
rvrect_supply vrect_src vrect 10

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* buffer, no load, frames free
cbuf vout 0 20p
ren rst_raw en 1k
cen en 0 5f
rforce force 0 1k
rforce_par force_par 0 1k

.ic v(vrect)=1.8 v(xdut.half_a)=1.8 v(xdut.half_b)=1.8
.save i(vrect_supply) v(vout)

.control
tran 10n 75u
meas tran i_src avg i(vrect_supply) from=10u to=74u
let i_estimate_ua = -1e6*i_src
echo "i_estimate_ua = $&i_estimate_ua"
.endc
.end
