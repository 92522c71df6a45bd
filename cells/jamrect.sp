* jamrect analog top
.subckt jamrect rfin vout vrect vss vref ibias trim0 trim1 vlogic reset_n
+ parallel hold_a hold_b strobe guard_on ldo_off decision abort ready

* rectifier and reservoir
xcore rfin vrect vss parallel_h series_h rect_core
xreservoir vrect half_a half_b vss hold_a_h hold_b_h ibias abort_h reservoir
xguard vrect half_a half_b vss guard_en_h abort_h ready_h guard
xclamp vrect vss parallel_h nobias_h clamp

* bias split, one 100 nA copy of IBIAS into each block
xmb_in ibias ibias vss vss sg13_hv_nmos w=1u l=4u ; IBIAS diode, thick oxide like every copy
xmb_ldo bias_ldo ibias vss vss sg13_hv_nmos w=1u l=4u ; repeated unit, drain reaches VRECT
xmp_ldo_d bias_ldo bias_ldo vrect vrect sg13_hv_pmos w=1u l=4u ; thick oxide, VRECT reaches 2.5 V
xmp_ldo ibias_ldo bias_ldo vrect vrect sg13_hv_pmos w=1u l=4u

* regulator and logic supply
xldo vrect vout vss vref ibias_ldo ldo_off_h trim0 trim1 ldo
xsupervisor vout vlogic vss reset_n nobias_h supervisor

* comparator on the two halves
xcomp vss half_a half_b strobe_h decision_h strongarm

* controls up to the VRECT domain
xup_parallel vlogic vrect vss parallel pick_h level_up
xup_reset vlogic vrect vss reset_n running_h level_up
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
* A level shifter rests low while VLOGIC is absent, so the holds are shifted as their
* complements and inverted on the VRECT side, and they rest with the halves apart.
xn_join_a join_a hold_a vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, drives one shifter input
xp_join_a join_a hold_a vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u ; twice the n width for hole mobility
xn_join_b join_b hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xp_join_b join_b hold_b vlogic vlogic sg13_lv_pmos w=0.6u l=0.13u
xn_hold_a hold_a_h join_a_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xp_hold_a hold_a_h join_a_h vrect vrect sg13_hv_pmos w=1.2u l=0.4u
xn_hold_b hold_b_h join_b_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xp_hold_b hold_b_h join_b_h vrect vrect sg13_hv_pmos w=1.2u l=0.4u

* configuration, in priority order: start-up, sag latch, controller, FORCE
* The rectifier runs in 2 stages whenever the logic is in reset, which also covers
* VLOGIC absent because the reset shifter rests low, and whenever IBIAS is absent. MA has only a_out as gate drive,
* so 4 stages below about 1.5 V give less than 2 stages at -10 dBm, and at ss_cold
* they stall VRECT near 0.6 V from a cold start.
xn_reset resetting_h running_h vss vss sg13_hv_nmos w=0.3u l=0.45u ; one gate load
xp_reset resetting_h running_h vrect vrect sg13_hv_pmos w=0.6u l=0.4u

* The system's own reset is not a pin, but IBIAS goes with it, so its absence
* also selects 2 stages. This covers a brown-out in which VOUT falls below 1.0 V
* while VLOGIC stays above the supervisor's falling trip.
xm_nobias_up nobias_h vss vrect vrect sg13_hv_pmos w=0.3u l=400u ; 10 to 50 nA over 1.45 to 2.5 V, under the copy
xm_nobias_dn nobias_h ibias vss vss sg13_hv_nmos w=4u l=4u ; four IBIAS units: the pull-up's channel charge lifts nobias_h on a fast fall of VRECT, and this clears it in 0.3 us
xc_nobias nobias_h vrect cap_cmim w=8u l=8u ; 0.1 pF, lifts nobias_h with VRECT while the pull-up is still off below its threshold

* sag latch acts only while the holds are not both high, which is FORCE once out of reset
xn_free_a free_h hold_a_h free_s vss sg13_hv_nmos w=0.6u l=0.45u ; two in series
xn_free_b free_s hold_b_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xp_free_a free_h hold_a_h vrect vrect sg13_hv_pmos w=0.6u l=0.4u
xp_free_b free_h hold_b_h vrect vrect sg13_hv_pmos w=0.6u l=0.4u

* series_h is low for 2 stages: pick, reset, no IBIAS, or the sag latch while free
xn_cfg_pick series_h pick_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xn_cfg_reset series_h resetting_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xn_cfg_nobias series_h nobias_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xn_cfg_sag series_h sag cfg_s vss sg13_hv_nmos w=1.2u l=0.45u ; two in series, twice as wide
xn_cfg_free cfg_s free_h vss vss sg13_hv_nmos w=1.2u l=0.45u
xp_cfg_pick series_h pick_h cfg_p1 vrect sg13_hv_pmos w=3u l=0.4u ; four in series, drives MC and the clamp select
xp_cfg_reset cfg_p1 resetting_h cfg_p2 vrect sg13_hv_pmos w=3u l=0.4u
xp_cfg_nobias cfg_p2 nobias_h cfg_p3 vrect sg13_hv_pmos w=3u l=0.4u
xp_cfg_sag cfg_p3 sag vrect vrect sg13_hv_pmos w=3u l=0.4u
xp_cfg_free cfg_p3 free_h vrect vrect sg13_hv_pmos w=3u l=0.4u

* parallel_h drives the 400 um gate of MA
xn_parallel parallel_h series_h vss vss sg13_hv_nmos w=1u l=0.45u
xp_parallel parallel_h series_h vrect vrect sg13_hv_pmos w=2u l=0.4u

* sag latch, set when VRECT falls more than a threshold below its last peak
* The peak is kept on crest, which follows VRECT up through a diode. The fall device
* only charges the small trip node, so the little charge on crest is enough, and trip
* is emptied once the latch is set.
xm_crest crest crest vrect crest sg13_hv_pmos w=1u l=0.45u ; diode with its well on crest, follows VRECT up within about 0.2 V
xc_crest crest vss cap_cmim w=12u l=12u ; 0.2 pF, holds the peak for tens of microseconds
xm_fall trip vrect crest crest sg13_hv_pmos w=1u l=1u ; conducts once VRECT is 0.5 to 0.8 V below crest
xm_trip_leak trip vss vss vss sg13_hv_nmos w=2u l=0.45u ; off, its leakage outweighs that of xm_fall
xm_trip_reset trip sag vss vss sg13_hv_nmos w=0.3u l=0.45u
xm_set sag_n trip set_s vss sg13_hv_nmos w=1u l=0.45u
xm_set_free set_s free_h vss vss sg13_hv_nmos w=1u l=0.45u ; no set under FORCE
xm_sag_p sag sag_n vrect vrect sg13_hv_pmos w=0.3u l=2u ; weak latch, the fall and clear devices override it
xm_sag_n sag sag_n vss vss sg13_hv_nmos w=0.3u l=4u
xm_sagn_p sag_n sag vrect vrect sg13_hv_pmos w=0.3u l=2u
xm_sagn_n sag_n sag vss vss sg13_hv_nmos w=0.3u l=2u
xc_sag_n sag_n vrect cap_cmim w=5u l=5u ; 37 fF, powers up clear

* park the crest and trip nodes while in 2 stages
* The latch must see only a fall within 4 stages. A crest left from an earlier 4-stage
* run sets it on the lower VRECT of a parallel trial, and the kept series is then lost.
xm_park_p park_n parallel_h crest crest sg13_hv_pmos w=0.3u l=0.45u ; gate swings to crest, so the park is off for any fall in 4 stages
xm_park_n park_n parallel_h vss vss sg13_hv_nmos w=0.3u l=0.45u
xm_crest_park crest park_n vrect crest sg13_hv_pmos w=0.3u l=2u
xm_trip_park trip parallel_h vss vss sg13_hv_nmos w=0.3u l=0.45u

* clear at the start of every frame (series trial: half B held, half A joined) and on abort
xm_clr_b sag hold_b_h clr_s vss sg13_hv_nmos w=0.6u l=0.45u
xm_clr_a clr_s join_a_h vss vss sg13_hv_nmos w=0.6u l=0.45u
xm_clr_abort sag abort_h vss vss sg13_hv_nmos w=0.6u l=0.45u

* wire load estimates
Cwire_vrect vrect vss 200f
Cwire_half_a half_a vss 100f
Cwire_half_b half_b vss 100f
Cwire_vout vout vss 100f
Cwire_series_h series_h vss 5f
Cwire_parallel_h parallel_h vss 10f
Cwire_sag sag vss 2f
Cwire_crest crest vss 2f
Cwire_trip trip vss 1f
Cwire_park_n park_n vss 1f
Cwire_nobias_h nobias_h vss 2f
.ends jamrect
