jamrect efficiency, one slow load ramp per held configuration
.include cells/rect_core.sp
.include cells/ldo.sp
.include cells/jamrect.sp

.param pav_w={1e-3*pwr(10,pav/10)}
.param vpk={sqrt(8*50*pav_w)}
.param par=0
* settle 4 us, then ramp for 12 us
.param t_settle=4u
.param t_ramp=12u
.param i_top={min(250u, 2.2*pav_w/1.2)}

* antenna and matching network
vant src 0 dc 0 sin(0 {vpk} 868meg)
rant src ant 50
xmn ant rfin 0 mn

* macro, frames stopped, halves apart
xdut rfin vout vrect 0 vref ibias 0 0 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready jamrect

* controller outputs as under FORCE
.param hold=1
.param off=0
.include benches/lib/forced.sp

.include benches/lib/system.sp

* RF transient: trapezoidal, since gear at this tolerance damps the RF; XSPICE trtol cut undone
.options method=trap reltol=1e-3 xtrtol=7

* buffer and load ramp
cbuf vout 0 20p
vmeter vout load 0
iload load 0 pwl(0 0 {t_settle} 0 {t_settle+t_ramp} {i_top})
vpower power 0 {pav_w}

.ic v(vlogic)=1.2 v(vrect)=2.0
.save v(vout) i(vmeter) v(vrect) v(power)

.control
foreach config 0 1
  alterparam par = $config
  reset
  tran 1n 16u 0 100p
  linearize v(vout) i(vmeter) v(vrect) v(power)
  set table = eff_{$config}.txt
  wrdata $table v(vout) i(vmeter) v(vrect) v(power)
  destroy all
end
.endc
.end
