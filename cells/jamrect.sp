* jamrect analog top
.subckt jamrect rfin vout vrect vss vref ibias trim0 trim1 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready

* rectifier and reservoir
xcore rfin vrect vss parallel_h series_h rect_core
xreservoir vrect half_a half_b vss hold_a_h hold_b_h reservoir
xguard vrect half_a half_b vss guard_en_h abort_h ready_h guard
xclamp vrect vss vref ibias_clamp parallel_h clamp

* bias split, one 100 nA copy of IBIAS into each block
xmb_in ibias ibias vss vss sg13_lv_nmos w=1u l=4u ; IBIAS diode, weak inversion at 100 nA
xmb_ldo bias_ldo ibias vss vss sg13_lv_nmos w=1u l=4u ; repeated unit, copies match
xmb_clamp bias_clamp ibias vss vss sg13_lv_nmos w=1u l=4u
xmp_ldo_d bias_ldo bias_ldo vrect vrect sg13_hv_pmos w=1u l=4u ; thick oxide, VRECT reaches 2.5 V
xmp_ldo ibias_ldo bias_ldo vrect vrect sg13_hv_pmos w=1u l=4u
xmp_clamp_d bias_clamp bias_clamp vrect vrect sg13_hv_pmos w=1u l=4u
xmp_clamp ibias_clamp bias_clamp vrect vrect sg13_hv_pmos w=1u l=4u

* regulator and logic supply
xldo vrect vout vss vref ibias_ldo ldo_off_h trim0 trim1 ldo
xsupervisor vout vlogic vss reset_n supervisor

* comparator on the two halves
xcomp vss half_a half_b strobe_h decision_h strongarm

* controls up to the VRECT domain
xup_parallel vlogic vrect vss parallel parallel_h level_up
xup_join_a vlogic vrect vss join_a join_a_h level_up
xup_join_b vlogic vrect vss join_b join_b_h level_up
xup_strobe vlogic vrect vss strobe strobe_h level_up
xup_guard vlogic vrect vss guard_on guard_en_h level_up
xup_ldo_off vlogic vrect vss ldo_off ldo_off_h level_up

* results down to the VLOGIC domain
xdown_decision vlogic vrect vss decision_h decision level_down
xdown_abort vlogic vrect vss abort_h abort level_down
xdown_ready vlogic vrect vss ready_h ready level_down

* invert the nets that rest high
* A level shifter rests low while VLOGIC is absent, so the hold and series nets are shifted
* as their complements and inverted on the VRECT side: they then rest in 4 stages, halves apart.
xn_join_a join_a hold_a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, drives one shifter input
xp_join_a join_a hold_a vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u ; twice the n width for hole mobility
xn_join_b join_b hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp_join_b join_b hold_b vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u
xn_series series_h parallel_h vss vss sg13_hv_nmos w=0.6u l=0.45u ; thick oxide, VRECT reaches 2.5 V
xp_series series_h parallel_h vrect vrect sg13_hv_pmos w=1.2u l=0.4u
xn_hold_a hold_a_h join_a_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xp_hold_a hold_a_h join_a_h vrect vrect sg13_hv_pmos w=1.2u l=0.4u
xn_hold_b hold_b_h join_b_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xp_hold_b hold_b_h join_b_h vrect vrect sg13_hv_pmos w=1.2u l=0.4u

* wire load estimates
Cwire_vrect vrect vss 200f
Cwire_half_a half_a vss 100f
Cwire_half_b half_b vss 100f
Cwire_vout vout vss 100f
.ends jamrect
