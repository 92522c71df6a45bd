* jamrect level shifters up and down

.param vr=1.3

* VRECT comes up first with VLOGIC absent, then VLOGIC, then the inputs toggle
vrect vrect 0 pwl(0 0 2u {vr})
vlogic vlogic 0 pwl(0 0 5u 0 6u {vdd})

* inputs with 1 ns edges through 1 kohm
vup up_src 0 pwl(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
rup up_src up_in 1k
vdown down_src 0 pwl(0 0 10u 0 10.001u {vr} 15u {vr} 15.001u 0)
rdown down_src down_in 1k

xup vlogic vrect 0 up_in up_out level_up
xdown vlogic vrect 0 down_in down_out level_down

* next-stage loads
cup_load up_out 0 20f
cdown_load down_out 0 5f

.control
foreach level 1.3 2.5
  alterparam vr = $level
  reset
  tran 2n 20u
  let half_rect = $level/2
  meas tran logic_rail find v(vlogic) at=12u
  let half_logic = logic_rail/2
  meas tran rest_out find v(up_out) at=4.9u
  meas tran rest_held find v(up_out) at=9.9u
  meas tran t_up_rise trig v(up_in) val=$&half_logic rise=1 targ v(up_out) val=$&half_rect rise=1
  meas tran t_up_fall trig v(up_in) val=$&half_logic fall=1 targ v(up_out) val=$&half_rect fall=1
  meas tran t_down_rise trig v(down_in) val=$&half_rect rise=1 targ v(down_out) val=$&half_logic rise=1
  meas tran t_down_fall trig v(down_in) val=$&half_rect fall=1 targ v(down_out) val=$&half_logic fall=1
  meas tran i_high avg i(vrect) from=12u to=14.9u
  meas tran i_low avg i(vrect) from=17u to=19.9u
  let t_up_ns = max(t_up_rise, t_up_fall)*1e9
  let t_down_ns = max(t_down_rise, t_down_fall)*1e9
  let i_static_na = max(abs(i_high), abs(i_low))*1e9
  echo "vrect $level V"
  echo "rest_v = $&rest_out"
  echo "rest_held_v = $&rest_held"
  echo "t_up_ns = $&t_up_ns"
  echo "t_down_ns = $&t_down_ns"
  echo "i_static_na = $&i_static_na"
end
.endc
.end
