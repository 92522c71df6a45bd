* jamrect LDO cold start
.include cells/ldo.sp
.include benches/lib/system.sp

.param slope=4 enable_at=0

* rectifier as a ramp to 2.4 V behind its source resistance
vrect_src vrect_src 0 pwl(0 0 {2.4/slope*1u} 2.4)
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

.ic v(vout)=0 v(vrect)=0
.save v(vout) v(vrect)

.control
* 0 dBm and +3 dBm ramps, then EN rising on a charged VRECT
foreach case 1 2 3
  if $case = 1
    alterparam slope = 4
    alterparam enable_at = 0
  end
  if $case = 2
    alterparam slope = 8
    alterparam enable_at = 0
  end
  if $case = 3
    alterparam slope = 4
    alterparam enable_at = 1u
  end
  reset
  echo "case $case"
  tran 1n 8u uic
  meas tran vout_peak max v(vout)
  echo "vout_peak = $&vout_peak"

  * last entry into 5 % of 1.2 V
  let error = abs(v(vout) - 1.2)
  meas tran t_settle when error=0.06 cross=last
  let t_settle_us = t_settle * 1e6
  echo "t_settle_us = $&t_settle_us"
  destroy all
end
.endc
.end
