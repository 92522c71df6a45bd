jamrect whole circuit with its controller
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/trim.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}

* start the sensitivity points in 2 stages under FORCE, so that their pick is a change
* The others join in 4 stages once out of reset, as a sensor that wakes into its load.
.param start_par={pav < -11 ? 1 : 0}

* first edge of the join, then the frame's decision about 8 us later and 1.2 us more
* FORCE must still be high at the edge where the controller leaves reset (2.3 us).
.param t_force={start_par ? 2.35u : 0}
.param t_join={start_par ? 5.25u : 2.25u}
.param t_stop={t_join+9.3u}
.csparam t_stop={t_stop}

* settled VRECT of the starting configuration, from earlier runs of this deck
.param vrect_guess={start_par ? 1.6 : (pav > -3 ? (iload > 50u ? 1.5 : 2.4) : (iload > 5u ? 2.2 : 2.4))}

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

* Start VRECT and both halves from their settled value; the halves then join through
* their own switches. VOUT and the LDO find their operating point from node sets. The
* shifters' state is undefined at DC while VLOGIC is absent, so the operating point
* starts with VLOGIC up, as in the settled macro.
.ic v(por)=0 v(vlogic)=1.2 v(vrect)={vrect_guess} v(xdut.half_a)={vrect_guess} v(xdut.half_b)={vrect_guess}
.nodeset v(vout)=1.2 v(xdut.xldo.gate)={vrect_guess-0.9} v(xdut.xldo.pwell)={vrect_guess}
.save v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(mark_join) v(mark_stop)

.control
tran 2n $&t_stop 0 100p
linearize v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(mark_join) v(mark_stop)
wrdata whole.txt v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(mark_join) v(mark_stop)
.endc
.end
