jamrect whole circuit with its controller
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}

* start opposite to the expected pick at the pick points, so that a pick is a change
.param start_par={pav < -11 ? 1 : (pav >= -6 && iload < 50u ? 1 : 0)}
.param vrect_guess={start_par ? 1.6 : 2.0}

* settle until release, just before a clock edge, then one frame and 1 us more
.param t_release=7.05u
.param t_stop=21.7u

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* buffer and load
* The load draws its full current above about 0.2 V and none at 0 V, as a circuit does.
cbuf vout 0 20p
bload vout 0 i={iload*tanh(v(vout)/0.1)}

* system pins: frames forced off until release
ren rst_raw en 1k
cen en 0 5f
vforce force_raw 0 pwl(0 1.2 {t_release} 1.2 {t_release+5n} 0)
rforce force_raw force 1k
cforce force 0 5f
vforce_par force_par_raw 0 {1.2*start_par}
rforce_par force_par_raw force_par 1k
cforce_par force_par 0 5f

* halves preset to the settled VRECT
* A bench switch keeps both halves at VRECT while they are held apart, in place of
* a restart from the settled state, and opens for good at release.
bpreset preset 0 v={v(vrect)}
spreset_a preset xdut.half_a preset_on 0 preset_switch
spreset_b preset xdut.half_b preset_on 0 preset_switch
vpreset_on preset_on 0 pwl(0 1 {t_release} 1 {t_release+1n} 0)
.model preset_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* markers for the post script
vmark_release mark_release 0 {t_release}
vmark_stop mark_stop 0 {t_stop}

* The shifters' state is undefined at DC while VLOGIC is absent, so the operating point
* starts with VLOGIC up, as it is in the settled macro.
.ic v(por)=0 v(vlogic)=1.2 v(vrect)={vrect_guess} v(xdut.half_a)={vrect_guess} v(xdut.half_b)={vrect_guess}
.nodeset v(vout)=1.2 v(xdut.xldo.gate)={vrect_guess-0.9} v(xdut.xldo.pwell)={vrect_guess}
.save v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(stages) v(mark_release) v(mark_stop)

.control
tran 2n 21.7u 0 100p
linearize v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(stages) v(mark_release) v(mark_stop)
wrdata whole.txt v(vout) v(vrect) v(vlogic) v(xdut.parallel_h) v(stages) v(mark_release) v(mark_stop)
.endc
.end
