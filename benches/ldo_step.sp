* jamrect LDO large-signal steps
.include cells/ldo.sp

.param cload=20p vrect=1.5 kick=0

* supply at the 4-stage level with the frame's steps: 0.1 V down and back up
* within 0.1 us each, then 0.1 V up and back down
vrect_src vrect_src 0 pwl(0 {vrect} 10u {vrect} 10.1u {vrect-0.1} 14u {vrect-0.1} 14.1u {vrect}
+ 20u {vrect} 20.1u {vrect+0.1} 24u {vrect+0.1} 24.1u {vrect})
rvrect vrect_src vrect 100
cvrect vrect 0 5p

* system reference and bias
vrefsys vrefsys 0 0.6
rref vrefsys vref 10k
ibias 0 ibias 100n

* load 10 uA, down to 2 uA at 30 us and back at 40 us, none at 0 V
vload_set load_set 0 pwl(0 10 30u 10 30.1u 2 40u 2 40.1u 10)
bload vout 0 i={1u*v(load_set)*tanh(v(vout)/0.1)}
cload vout 0 {cload}

xldo vrect vout 0 vref ibias 0 0 0 ldo

* Start from regulation and move VOUT by kick volts with a charge pulse in the
* first 20 ns, so that the loop's own nodes start where they regulate.
ikick 0 vout pwl(0 0 1n {cload*kick/19n} 20n {cload*kick/19n} 21n 0)

* Gmin stepping settles on a false point with the default 100 Newton iterations.
.options itl1=1000
.nodeset v(vout)=1.2 v(xldo.fb)=0.6 v(xldo.su)=0 v(xldo.xc)=0.3 v(xldo.pwell)={vrect} v(xldo.gate)={vrect-0.5}
+ v(xldo.sun)={vrect} v(xldo.pb)={vrect-0.75} v(xldo.pd)={vrect-0.75} v(xldo.vcg)=0.9 v(xldo.sn)=0.42 v(xldo.sv)={vrect}
+ v(xldo.ub)=0 v(xldo.na)=0 v(xldo.fl)=0
.save v(vout) v(vrect)

.control
* kicks from the regulated output to each start value
op
let kick_high = 1.27 - v(vout)
let kick_low = 1.10 - v(vout)
set kicks = ( "$&kick_high" "$&kick_low" )
destroy all

set index = 1
foreach start 1.27 1.10
  alterparam kick = $kicks[$index]
  set index = 2
  reset
  echo "start from $start V"
  tran 5n 50u

  * first return within 5 % of 1.2 V
  if $start > 1.2
    meas tran t_first when v(vout)=1.26 fall=1 td=21n
  else
    meas tran t_first when v(vout)=1.14 rise=1 td=21n
  end
  let t_settle_us = t_first * 1e6
  echo "t_settle_us = $&t_settle_us"

  * band after the first settling, then the ripple once every step is over
  meas tran vout_min min v(vout) from=$&t_first to=50u
  meas tran vout_max max v(vout) from=$&t_first to=50u
  echo "vout = $&vout_min"
  echo "vout = $&vout_max"
  meas tran ripple pp v(vout) from=46u to=50u
  let ripple_mv = ripple * 1e3
  echo "ripple_mv = $&ripple_mv"
  destroy all
end
.endc
.end
