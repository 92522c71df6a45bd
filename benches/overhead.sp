jamrect control overhead
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include build/ctrl/jamrect_ctrl.spice
.include benches/lib/system.sp

* gear alone stops with 'timestep too small' in the cells' latches; the shunt and KLU carry it
.options rshunt=1e12 klu

* RF absent, VRECT held by a supply under both clamp thresholds
rant ant 0 50
xmn ant rfin 0 mn
vrect_supply vrect_src 0 1.8
rvrect_supply vrect_src vrect 10

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* controller as its synthesised netlist of kit cells on VLOGIC
xreset rst_ctrl rst_n reset_n vlogic 0 sg13g2_and2_1
xctrl clk rst_ctrl en force force_par decision abort ready
+ parallel hold_a hold_b strobe guard_on ldo_off stages vlogic 0 jamrect_ctrl

* buffer, no load, frames free
cbuf vout 0 20p
ren rst_raw en 1k
cen en 0 5f
rforce force 0 1k
rforce_par force_par 0 1k

.ic v(por)=0 v(vlogic)=1.2 v(vrect)=1.8 v(xdut.half_a)=1.8 v(xdut.half_b)=1.8
.save i(vrect_supply) v(vout)

.control
tran 10n 75u
meas tran i_src avg i(vrect_supply) from=10u to=74u
let i_ua = -1e6*i_src
echo "i_ua = $&i_ua"
.endc
.end
