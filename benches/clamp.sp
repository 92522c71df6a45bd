jamrect clamp at full input power from a cold start
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp
.include benches/lib/system.sp

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}
.param par=0

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* controller outputs as under FORCE, halves joined
.param hold=0
.param off=0
.include benches/lib/forced.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7

* buffer, no load
cbuf vout 0 20p

* Every node starts at 0 V, and VREF and IBIAS stay absent until VOUT passes 1.0 V, so
* the first microseconds, before the fine clamp has its bias, are measured too.

* section diodes, cathode to anode
.save v(vrect) v(xdut.xcore.a_out) v(xdut.xcore.b_in)
+ v(xdut.xcore.xa.pump1) v(xdut.xcore.xa.mid) v(xdut.xcore.xa.pump2)
+ v(xdut.xcore.xb.pump1) v(xdut.xcore.xb.mid) v(xdut.xcore.xb.pump2)

.control
foreach config 0 1
  alterparam par = $config
  reset
  tran 1n 3u 0 100p
  meas tran vrect_peak max v(vrect) from=0 to=3u
  echo "vrect_max = $&vrect_peak"
  let a1 = v(xdut.xcore.xa.pump1)
  let a2 = v(xdut.xcore.xa.mid) - v(xdut.xcore.xa.pump1)
  let a3 = v(xdut.xcore.xa.pump2) - v(xdut.xcore.xa.mid)
  let a4 = v(xdut.xcore.a_out) - v(xdut.xcore.xa.pump2)
  let b1 = v(xdut.xcore.xb.pump1) - v(xdut.xcore.b_in)
  let b2 = v(xdut.xcore.xb.mid) - v(xdut.xcore.xb.pump1)
  let b3 = v(xdut.xcore.xb.pump2) - v(xdut.xcore.xb.mid)
  let b4 = v(vrect) - v(xdut.xcore.xb.pump2)
  foreach diode a1 a2 a3 a4 b1 b2 b3 b4
    meas tran diode_peak max $diode from=0 to=3u
    echo "vdiode_max = $&diode_peak"
  end
  destroy all
end
.endc
.end
