* jamrect cold start from 0 V, shared by the cold-start decks
.include benches/lib/system.sp
.include benches/lib/controller.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
* KLU: with the circuit unbiased, Sparse 1.3 spends about 30 times longer factoring at -40 C
* than at 25 C, and KLU gives the same waveforms (the whole deck keeps Sparse 1.3, whose
* operating points KLU does not find at ff_hot)
.options method=trap reltol=1e-3 xtrtol=7 klu

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}
.csparam t_stop={t_stop}

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* discharged buffer and the load
* The load draws its full current above about 0.2 V and none at 0 V, as a circuit does.
cbuf vout 0 20p
bload vout 0 i={iload*tanh(v(vout)/0.1)}

* system pins: enabled with the system, frames free
ren rst_raw en 1k
cen en 0 5f
rforce force 0 1k
rforce_par force_par 0 1k

.include benches/lib/frame_end.sp

* Every node starts at 0 V, and VREF and IBIAS stay absent until VOUT passes 1.0 V, so
* the first microseconds, before anything has its bias, are measured too.

* section diodes, cathode to anode, by the node names of the extracted core
.save v(vout) v(vrect) v(vlogic) v(kept) v(reset_n) v(xdut.parallel_h) v(xdut.xcore.a_out) v(xdut.xcore.b_in)
+ v(xdut.xcore.xa_pump1) v(xdut.xcore.xa_mid) v(xdut.xcore.xa_pump2)
+ v(xdut.xcore.xb_pump1) v(xdut.xcore.xb_mid) v(xdut.xcore.xb_pump2)

* every thin-oxide device's terminals, as pairs in thin_pairs
* Write this list again with scripts/thin_oxide_pairs.py whenever a cell changes: a
* node that has gone stops the run, but a new device would be missed.
.include benches/lib/thin_oxide.sp

.control
stop when v(kept) > 1
tran 2n $&t_stop 0 100p
wrdata startup.txt v(vout) v(vrect) v(vlogic) v(kept)
meas tran vrect_peak max v(vrect)
echo "vrect_max = $&vrect_peak"

* take each diode's reverse voltage
let a1 = v(xdut.xcore.xa_pump1)
let a2 = v(xdut.xcore.xa_mid) - v(xdut.xcore.xa_pump1)
let a3 = v(xdut.xcore.xa_pump2) - v(xdut.xcore.xa_mid)
let a4 = v(xdut.xcore.a_out) - v(xdut.xcore.xa_pump2)
let b1 = v(xdut.xcore.xb_pump1) - v(xdut.xcore.b_in)
let b2 = v(xdut.xcore.xb_mid) - v(xdut.xcore.xb_pump1)
let b3 = v(xdut.xcore.xb_pump2) - v(xdut.xcore.xb_mid)
let b4 = v(vrect) - v(xdut.xcore.xb_pump2)

* The diode row judges the whole run from time 0, first microseconds included; the
* peak over the last microsecond and the state at the end are printed beside it.
let last = length(time) - 1
let t_end = time[last]
let t_last = t_end - 1u
let reset_end = v(reset_n)[last]
echo "reset_n_end = $&reset_end"
let parallel_end = v(xdut.parallel_h)[last]
echo "parallel_h_end = $&parallel_end"
foreach diode a1 a2 a3 a4 b1 b2 b3 b4
  meas tran diode_all max $diode
  echo "vdiode_max = $&diode_all"
  meas tran diode_end max $diode from=$&t_last to=$&t_end
  echo "vdiode_end_max = $&diode_end"
end

* find the largest thin-oxide terminal voltage
let thin_worst = 0
set thin_where = none
foreach pair $thin_pairs
  let pair_peak = vecmax(abs($pair))
  if pair_peak > thin_worst
    let thin_worst = pair_peak
    set thin_where = "$pair"
  end
end
echo "vthin_max = $&thin_worst"
echo "largest thin-oxide voltage across $thin_where"
.endc
.end
