* jamrect control overhead: the macro over one frame
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp

* RF absent, VRECT held by a supply at two levels under the clamp's onset
* At low power the macro lives there. At the clamp's level the shunt carries the
* rectifier's surplus, which is regulation and not overhead.
.param vrect_level=1.3
rant ant 0 50
xmn ant rfin 0 mn
vrect_supply vrect_src 0 {vrect_level}
rvrect_supply vrect_src vrect 10

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* buffer, no load
cbuf vout 0 20p
ren rst_raw en 1k
cen en 0 5f

* one frame on the macro's controls, from its 2 us start
* Half B is held for two cycles and half A for three with the strobe in the last, then both
* are joined for the rest of the 64 cycles. Each control is driven from VLOGIC through a
* cell's output resistance. The configuration stays series, as at low power. The logic's
* own current is simulated apart.
.param t0=2u
vframe_hold_b frame_hold_b 0 pwl(0 0 {t0} 0 {t0+1n} 1 {t0+2u} 1 {t0+2u+1n} 0)
vframe_hold_a frame_hold_a 0 pwl(0 0 {t0+2u} 0 {t0+2u+1n} 1 {t0+5u} 1 {t0+5u+1n} 0)
vframe_strobe frame_strobe 0 pwl(0 0 {t0+4u} 0 {t0+4u+1n} 1 {t0+5u} 1 {t0+5u+1n} 0)
rparallel parallel 0 2k
bhold_a hold_a_src 0 v={v(frame_hold_a)*v(vlogic)}
rhold_a hold_a_src hold_a 2k
bhold_b hold_b_src 0 v={v(frame_hold_b)*v(vlogic)}
rhold_b hold_b_src hold_b 2k
bstrobe strobe_src 0 v={v(frame_strobe)*v(vlogic)}
rstrobe strobe_src strobe 2k
bguard guard_src 0 v={(v(frame_hold_b)+v(frame_hold_a))*v(vlogic)}
rguard guard_src guard_on 2k
rldo_off ldo_off 0 2k
cdecision decision 0 2f
cabort abort 0 2f
cready ready 0 2f

* A 1 Tohm shunt on every node lets the operating point converge past the reservoir's
* well diodes.
.options rshunt=1e12
.ic v(por)=0 v(vlogic)=1.2 v(vrect)={vrect_level} v(xdut.half_a)={vrect_level} v(xdut.half_b)={vrect_level}
.save i(vrect_supply)

* average over exactly one frame at each VRECT
.control
set levels = ( 1.3 1.4 )
foreach level $levels
  alterparam vrect_level = $level
  reset
  tran 50n 66u
  meas tran i_macro avg i(vrect_supply) from=2u to=66u
  let macro_ua = -1e6*i_macro
  echo "macro_ua_$level = $&macro_ua"
  destroy all
end
.endc
.end
