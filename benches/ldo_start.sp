* jamrect LDO cold start
.include cells/ldo.sp

.param slope=4 level=1.15 move=0.08 enable_at=0 present=0

* system as in benches/lib/system.sp, up once VOUT passes 1.0 V or when present
bsys_on sys_on 0 v={max(present, 1/(1+exp(-(v(vout)-1.0)/5m)))}
bvref vref_raw 0 v={0.6*v(sys_on)}
rvref vref_raw vref 10k
bibias 0 ibias i={100n*v(sys_on)}

* time since the system came up, 1 V per us
bon 0 on_time i={1u*v(sys_on)}
con on_time 0 1p
ron on_time 0 1e12

* The rectifier rises at slope V/us to the clamp's start level and leaves it
* for 1.50 V at move V/us, 1 us after the system comes up.
bvrect vrect_src 0 v={min(slope*1e6*time, level) + min(move*max(v(on_time)-1, 0), 1.5-level)}
rvrect vrect_src vrect 2k
cvrect vrect 0 5p

* off_h at VRECT until enable_at, as before EN rises
voff_set off_set 0 pwl(0 {enable_at > 0 ? 1 : 0} {enable_at+1n} {enable_at > 0 ? 1 : 0} {enable_at+6n} 0)
boff off_src 0 v={v(off_set)*v(vrect)}
roff off_src off_h 2k
coff off_h 0 5f

* buffer and a load that draws nothing at 0 V
cload vout 0 20p
bload vout 0 i={10u*tanh(v(vout)/0.1)}

xldo vrect vout 0 vref ibias off_h 0 0 ldo

.ic v(vout)=0 v(vrect)=0 v(on_time)=0
.save v(vout) v(vrect)

.control
* 0 dBm and +3 dBm cold starts, the higher start level, then EN rising at 1.50 V
foreach case 1 2 3 4
  alterparam slope = 4
  alterparam level = 1.15
  alterparam move = 0.08
  alterparam enable_at = 0
  alterparam present = 0
  if $case = 2
    alterparam slope = 17
    alterparam move = 0.3
  end
  if $case = 3
    alterparam level = 1.2
  end
  if $case = 4
    alterparam level = 1.5
    alterparam enable_at = 1u
    alterparam present = 1
  end
  reset
  echo "case $case"
  tran 2n 16u uic
  meas tran vout_peak max v(vout)
  echo "vout_peak = $&vout_peak"

  * last entry into 5 % of 1.2 V
  let error = abs(v(vout) - 1.2)
  meas tran t_settle when error=0.06 cross=last
  let t_settle_us = t_settle * 1e6
  echo "t_settle_us = $&t_settle_us"
  meas tran vout_end find v(vout) at=16u
  destroy all
end
.endc
.end
