jamrect brown-out and recovery
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7
* gmin of 1e-15: with the default, Newton's operating point failed every stepping method
* once the LDO had its gate floor, and the transient started from 0 V (whole, tt)
.options gmin=1e-15

.param pav=-10
.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}

* RF absent long enough for VOUT to fall below 1.0 V, then back
.param t_off=0.5u
.param t_on=5u
* under the clamp's 4-stage level at every corner, as in the whole bench
.param vrect_start=1.4

* antenna and matching network, the carrier gated by a 10 ns envelope
vrf_on rf_on 0 pwl(0 1 {t_off} 1 {t_off+10n} 0 {t_on} 0 {t_on+10n} 1)
bant src 0 v={vpk*sin(2*pi*868meg*time)*v(rf_on)}
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* buffer and the load
* The load draws its full 10 uA above about 0.2 V and none at 0 V, as a circuit does.
cbuf vout 0 20p
bload vout 0 i={10u*tanh(v(vout)/0.1)}

* system pins: enabled with the system, frames free
ren rst_raw en 1k
cen en 0 5f
rforce force 0 1k
rforce_par force_par 0 1k

* Start from the settled macro with its halves joined. The shifters' state is undefined
* at DC while VLOGIC is absent, so the operating point starts with VLOGIC up.
* The sag latch starts clear, as a cold start leaves it, since it also has a set solution at DC.
* The core's inner nodes start on the 4-stage steps, without which the operating point
* fails at ss_cold.
.ic v(por)=0 v(vlogic)=1.2 v(vrect)={vrect_start} v(xdut.half_a)={vrect_start} v(xdut.half_b)={vrect_start} v(xdut.sag)=0
+ v(xdut.xcore.xa_pump1)={vrect_start/8} v(xdut.xcore.xa_mid)={vrect_start/4} v(xdut.xcore.xa_pump2)={3*vrect_start/8} v(xdut.xcore.a_out)={vrect_start/2}
+ v(xdut.xcore.b_in)={vrect_start/2} v(xdut.xcore.xb_pump1)={5*vrect_start/8} v(xdut.xcore.xb_mid)={3*vrect_start/4} v(xdut.xcore.xb_pump2)={7*vrect_start/8}
.nodeset v(vout)=1.2 v(xdut.xldo.gate)={vrect_start-0.9} v(xdut.xldo.pwell)={vrect_start}
.save v(vout) v(vrect) v(vlogic) v(rf_on)

.control
tran 2n 11u 0 100p
linearize v(vout) v(vrect) v(vlogic) v(rf_on)
wrdata brownout.txt v(vout) v(vrect) v(vlogic) v(rf_on)
.endc
.end
