jamrect efficiency at the most power in regulation, each held configuration
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}
.param par=0

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

* macro, frames stopped, halves apart
xdut rfin vout vrect 0 vref ibias trim0 trim1 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* controller outputs as under FORCE
.param hold=1
.param off=0
.include benches/lib/forced.sp

.include benches/lib/system.sp
.include benches/lib/trim.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7

* load held just below the regulated output
* A load that holds VOUT at 1.18 V keeps the LDO's error amplifier saturated and its pass
* device fully on, so it draws the most current that the configuration carries in
* regulation. The rectifier is close to a current source here, so the power is near its
* most at the top of the band. VRECT then sits a dropout above VOUT and settles within a
* microsecond, where a current load leaves it on the rectifier's own slow time constant.
.param vband=1.18
cbuf vout 0 20p
vload vout 0 {vband}

* start near the held point
.ic v(vlogic)=1.2 v(vrect)=1.3 v(xdut.half_a)=1.3 v(xdut.half_b)=1.3
.nodeset v(xdut.xldo.gate)=0.3 v(xdut.xldo.pwell)=1.3
.save i(vload) v(vrect)

* measure each configuration over its last 0.5 us, against the 0.5 us before for drift
.csparam pav_w={pav_w}
.csparam vband={vband}
.control
* series
  alterparam par = 0
  reset
  tran 1n 2u 0 100p
  meas tran i_late avg i(vload) from=1.5u to=2u
  meas tran i_early avg i(vload) from=1u to=1.5u
  meas tran vrect_late avg v(vrect) from=1.5u to=2u
  let iload_ua = 1e6*i_late
  let drift_pct = 100*(i_late - i_early)/i_late
  let eff_config = 100*vband*i_late/pav_w
  echo "series: $&iload_ua uA at VRECT $&vrect_late V, drift $&drift_pct %"
  echo "drift_pct = $&drift_pct"
  echo "iload_series_ua = $&iload_ua"
  echo "eff_series_pct = $&eff_config"
  set eff_series = "$&eff_config"
  destroy all

* parallel
  alterparam par = 1
  reset
  tran 1n 2u 0 100p
  meas tran i_late avg i(vload) from=1.5u to=2u
  meas tran i_early avg i(vload) from=1u to=1.5u
  meas tran vrect_late avg v(vrect) from=1.5u to=2u
  let iload_ua = 1e6*i_late
  let drift_pct = 100*(i_late - i_early)/i_late
  let eff_config = 100*vband*i_late/pav_w
  echo "parallel: $&iload_ua uA at VRECT $&vrect_late V, drift $&drift_pct %"
  echo "drift_pct = $&drift_pct"
  echo "iload_parallel_ua = $&iload_ua"
  echo "eff_parallel_pct = $&eff_config"
  set eff_parallel = "$&eff_config"
  destroy all

* better configuration
let series = $eff_series
let parallel = $eff_parallel
let best = series
if parallel > series
  let best = parallel
end
echo "eff_pct = $&best"
.endc
.end
