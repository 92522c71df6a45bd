* jamrect control overhead: the controller's netlist of kit cells
.include build/ctrl/jamrect_ctrl.spice

* Its loads are the shifters' inputs, and it runs frames with ready taken from its own
* guard output. The transient stops with 'timestep too small' at a clock edge with KLU, and
* at the default charge tolerance, so the sparse solver and a tighter chgtol are used.
.options rshunt=1e12 chgtol=1e-16
vlogic_supply logic_vdd 0 1.2
vlogic_clock logic_clk 0 pulse(0 1.2 0.1u 5n 5n 0.495u 1u)
vlogic_reset logic_rst 0 pwl(0 0 0.3u 0 0.31u 1.2)
xctrl logic_clk logic_rst logic_vdd 0 0 logic_dec 0 logic_ready
+ logic_par logic_hold_a logic_hold_b logic_strobe logic_guard logic_off logic_stages logic_vdd 0 jamrect_ctrl
rlogic_ready logic_guard logic_ready 1k
rlogic_dec logic_strobe logic_dec 1k
clogic_par logic_par 0 5f
clogic_hold_a logic_hold_a 0 5f
clogic_hold_b logic_hold_b 0 5f
clogic_off logic_off 0 5f
clogic_stages logic_stages 0 5f
.save i(vlogic_supply)

* The first frame starts at the edge at 6.1 us, after the reset and ready synchronisers.
* Its six cycles of trials are simulated, and the 58 idle cycles after them repeat the
* first idle one exactly.
.control
tran 50n 13.2u
meas tran q_trials integ i(vlogic_supply) from=6.1u to=12.1u
meas tran q_idle integ i(vlogic_supply) from=12.1u to=13.1u
let logic_ua = -1e6*(q_trials + 58*q_idle)/64u
echo "logic_ua = $&logic_ua"
.endc
.end
