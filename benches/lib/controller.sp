* controller under d_cosim
* The Verilated controller runs from VLOGIC: its reset is the system's and the supervisor's,
* and each output drives its shifter through a cell's output resistance at the VLOGIC level.
ain [clk rst_n reset_n en force force_par decision abort ready]
+ [d_clk d_rst_sys d_rst_sup d_en d_force d_force_par d_decision d_abort d_ready] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)
areset [d_rst_sys d_rst_sup] d_rst logic_and
.model logic_and d_and(rise_delay=1n fall_delay=1n)
actrl [d_ready d_abort d_decision d_force_par d_force d_en d_rst d_clk]
+ [d_stages4 d_ldo_off d_guard_on d_strobe d_hold_b d_hold_a d_parallel] controller
.model controller d_cosim(simulation="$ROOT/build/cosim/jamrect_ctrl_cosim.so")
aout [d_parallel d_hold_a d_hold_b d_strobe d_guard_on d_ldo_off d_stages4]
+ [l_parallel l_hold_a l_hold_b l_strobe l_guard_on l_ldo_off l_stages4] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bparallel parallel_src 0 v={v(l_parallel)*v(vlogic)}
rparallel parallel_src parallel 2k
bhold_a hold_a_src 0 v={v(l_hold_a)*v(vlogic)}
rhold_a hold_a_src hold_a 2k
bhold_b hold_b_src 0 v={v(l_hold_b)*v(vlogic)}
rhold_b hold_b_src hold_b 2k
bstrobe strobe_src 0 v={v(l_strobe)*v(vlogic)}
rstrobe strobe_src strobe 2k
bguard guard_src 0 v={v(l_guard_on)*v(vlogic)}
rguard guard_src guard_on 2k
bldo_off ldo_off_src 0 v={v(l_ldo_off)*v(vlogic)}
rldo_off ldo_off_src ldo_off 2k
bstages stages_src 0 v={v(l_stages4)*v(vlogic)}
rstages stages_src stages 2k
cstages stages 0 20f
* logic supply current, estimated, none at 0 V
blogic vlogic 0 i={0.5u*tanh(v(vlogic)/0.1)}
