* jamrect comparator decisions under mismatch

.param vcm=1.3
.param vdiff=50m

* reservoir halves behind their switches, B above A, then A above B, then B again
vha ha_src 0 pwl(0 {vcm-vdiff/2} 2.5u {vcm-vdiff/2} 2.501u {vcm+vdiff/2} 4.5u {vcm+vdiff/2} 4.501u {vcm-vdiff/2})
vhb hb_src 0 pwl(0 {vcm+vdiff/2} 2.5u {vcm+vdiff/2} 2.501u {vcm-vdiff/2} 4.5u {vcm-vdiff/2} 4.501u {vcm+vdiff/2})
rha ha_src half_a 1k
rhb hb_src half_b 1k
cha half_a 0 30p
chb half_b 0 30p

* supply current sensors at the comparator pins
vsense_a half_a inp 0
vsense_b half_b inn 0

* strobe with 1 ns edges through 1 kohm, high for one 1 us cycle every 2 us
vclk clk_src 0 pulse(0 {vcm} 1u 1n 1n 1u 2u)
rclk clk_src clk_h 1k

xdut 0 inp inn clk_h out_h strongarm
xdown vlogic half_b 0 out_h decision level_down
vlogic vlogic 0 {vdd}

.control
let correct = 1
let t_dec = 0
let energy = 0

* Run three strobes at each common level. The second and third must move
* the output latch both ways, and each is read after clk_h has fallen.
foreach level 1.3 2.5
  alterparam vcm = $level
  reset
  tran 2n 6.5u
  let half = $level/2
  let power = v(inp)*i(vsense_a) + v(inn)*i(vsense_b)
  meas tran out_1 find v(out_h) at=2.45u
  meas tran out_2 find v(out_h) at=4.45u
  meas tran out_3 find v(out_h) at=6.45u
  meas tran dec_1 find v(decision) at=2.45u
  meas tran dec_2 find v(decision) at=4.45u
  meas tran dec_3 find v(decision) at=6.45u
  meas tran t_rise when v(out_h)=$&half rise=last
  meas tran t_fall when v(out_h)=$&half fall=last
  meas tran e_2 integ power from=2.9u to=4.45u
  meas tran e_3 integ power from=4.9u to=6.45u
  meas tran logic_rail find v(vlogic) at=2.45u
  let out_low = 0.2*$level
  let out_high = 0.8*$level
  let dec_low = 0.2*logic_rail
  let dec_high = 0.8*logic_rail
  let right = (out_1 lt out_low)*(out_2 gt out_high)*(out_3 lt out_low)
  let right = right*(dec_1 lt dec_low)*(dec_2 gt dec_high)*(dec_3 lt dec_low)
  let correct = correct*right
  echo "common level $level V: out_h $&out_1 $&out_2 $&out_3 V"
  if $level = 1.3
    let t_dec = max(t_rise - 3.0005u, t_fall - 5.0005u)
    let energy = (e_2 + e_3)/2
  end
end

let t_dec_ns = t_dec*1e9
let e_pj = energy*1e12
echo "correct = $&correct"
echo "t_dec_ns = $&t_dec_ns"
echo "e_pj = $&e_pj"
.endc
.end
