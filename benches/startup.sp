jamrect cold start
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
* KLU: with the circuit unbiased, Sparse 1.3 spends about 30 times longer factoring at -40 C
* than at 25 C, and KLU gives the same waveforms (the whole deck keeps Sparse 1.3, whose
* operating points KLU does not find at ff_hot)
.options method=trap reltol=1e-3 xtrtol=7 klu

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* discharged buffer and the load
* The load draws its full 10 uA above about 0.2 V and none at 0 V, as a circuit does.
cbuf vout 0 20p
bload vout 0 i={10u*tanh(v(vout)/0.1)}

* system pins: enabled with the system, frames free
ren rst_raw en 1k
cen en 0 5f
rforce force 0 1k
rforce_par force_par 0 1k

.save v(vout) v(vrect) v(vlogic)

.control
tran 2n 6u 0 100p
linearize v(vout) v(vrect) v(vlogic)
wrdata startup.txt v(vout) v(vrect) v(vlogic)
.endc
.end
