jamrect whole circuit with its controller
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/trim.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7
* gmin of 1e-15: with the default, Newton's operating point failed every stepping method
* once the LDO had its gate floor, and the transient started from 0 V (whole, tt)
.options gmin=1e-15

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}

* start the pick point at -12 dBm in 2 stages under FORCE, so that its pick is a change
* The others, -15 dBm among them, join in 4 stages once out of reset, as a sensor that
* wakes into its load; FORCE costs 1 us of each run it starts.
.param start_par={abs(pav+12) < 0.5 ? 1 : 0}

* first edge of the join, and the latest end of the run
* Ready passes two flops, so the frame starts at the third edge after it and the keep
* comes five edges later: 8 us after the join when the guard reports ready within 1 us of
* it, 9 us when within 2 us. The run stops 1 us after the keep (see the end of the frame
* below), and at t_stop at the latest, which leaves room for ready up to 2 us after the join.
* FORCE is sampled at 0.3 us and reaches the state machine through two flops, so it is
* still taken at the edge where the controller leaves reset (2.3 us); the join follows at
* the next edge.
.param t_force={start_par ? 0.35u : 0}
.param t_join={start_par ? 3.25u : 2.25u}
.param t_stop={t_join+10.5u}
.csparam t_stop={t_stop}

* VRECT starts 50 to 60 mV under the clamp's lowest level of the starting configuration
* (1.408 V in 2 stages and 1.458 V in 4 at ss_cold, clamp_dc), so the clamp starts off,
* and rises to its level wherever the power is in surplus. Started at the level, the .ic
* held VRECT while the op drove the shunt gate up, and at time 0 the shunt pulled VRECT
* down to 0.58 V (whole, tt, -10 dBm, 10 uA).
.param vrect_guess={start_par ? 1.35 : 1.4}

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias trim0 trim1 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* buffer and a load that draws nothing at 0 V
cbuf vout 0 20p
bload vout 0 i={iload*tanh(v(vout)/0.1)}

* system pins
ren rst_raw en 1k
cen en 0 5f
vforce force_raw 0 pwl(0 {1.2*start_par} {t_force+1n} {1.2*start_par} {t_force+6n} 0)
rforce force_raw force 1k
cforce force 0 5f
vforce_par force_par_raw 0 {1.2*start_par}
rforce_par force_par_raw force_par 1k
cforce_par force_par 0 5f

* markers for the post script
vmark_join mark_join 0 {t_join}
vmark_stop mark_stop 0 {t_stop}

.include benches/lib/frame_end.sp

* A run whose VOUT has spent 1 us in all below 1.0 V after the join, where the system
* and its bias are off, cannot complete a frame, so it stops there too: down ramps at
* 1 V/us while VOUT is under 1.0 V after the join.
vafter after_join 0 pwl(0 0 {t_join} 0 {t_join+1n} 1)
bdown 0 down i={(v(after_join) > 0.5 && v(vout) < 1.0) ? 1u : 0}
cdown down 0 1p
rdown down 0 1T

* Start VRECT and both halves from their settled value; the halves then join through
* their own switches. VOUT and the LDO find their operating point from node sets. The
* shifters' state is undefined at DC while VLOGIC is absent, so the operating point
* starts with VLOGIC up, as in the settled macro.
* The sag latch has a set solution at DC, which the ss_cold operating point found, so
* it starts clear, as a cold start leaves it. In 4 stages the core's inner nodes lie
* between reverse-biased diodes whose leakage is in the fA range at ss_cold, and the
* operating point fails there, so they start on the steps of the starting configuration.
* The guard's bias and reference branch, on at nA, start from node sets near their tt levels
* (0.43 to 0.65 V and 0.7 to 1.0 V at the three corners): without them the operating point
* failed at tt, 10 uA, -10 and 0 dBm, and ngspice started the transient from 0 V.
.param core_base={start_par ? 0 : vrect_guess/2}
.param core_step={start_par ? vrect_guess/4 : vrect_guess/8}
.ic v(por)=0 v(vlogic)=1.2 v(vrect)={vrect_guess} v(xdut.half_a)={vrect_guess} v(xdut.half_b)={vrect_guess} v(xdut.sag)=0
+ v(xdut.xcore.xa_pump1)={core_step} v(xdut.xcore.xa_mid)={2*core_step} v(xdut.xcore.xa_pump2)={3*core_step} v(xdut.xcore.a_out)={4*core_step}
+ v(xdut.xcore.b_in)={core_base} v(xdut.xcore.xb_pump1)={core_base+core_step} v(xdut.xcore.xb_mid)={core_base+2*core_step} v(xdut.xcore.xb_pump2)={core_base+3*core_step}
.nodeset v(vout)=1.2 v(xdut.xldo.gate)={vrect_guess-0.9} v(xdut.xldo.pwell)={vrect_guess}
+ v(xdut.xguard.bias)=0.54 v(xdut.xguard.gate)={vrect_guess-0.55}
.save v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(mark_join) v(mark_stop) v(kept) v(down)
.save v(xdut.half_a) v(xdut.half_b) v(xdut.sag) v(xdut.series_h) v(hold_a) v(hold_b) v(strobe) v(decision) v(abort) v(ready) v(parallel) v(xdut.crest) v(xdut.trip)

.control
stop when v(kept) > 1
stop when v(down) > 1
tran 2n $&t_stop 0 100p
* raw time points: linearize would fill the part after a stop with zeros, up to t_stop
wrdata whole.txt v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(mark_join) v(mark_stop) v(xdut.sag) v(kept) v(down)
wrdata frame.txt v(xdut.half_a) v(xdut.half_b) v(xdut.sag) v(xdut.series_h) v(hold_a) v(hold_b) v(strobe) v(decision) v(abort) v(ready) v(parallel) v(xdut.crest) v(xdut.trip)
.endc
.end
