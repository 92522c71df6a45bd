* jamrect split reservoir
.subckt reservoir vrect half_a half_b vss hold_a_h hold_b_h ibias abort_h

* halves, 30 pF each
XCA half_a vss cap_cmim w=141.4u l=141.4u
XCB half_b vss cap_cmim w=141.4u l=141.4u

* highest of the halves, then of VRECT
XMH1 half_max half_b half_a half_max sg13_hv_pmos w=1u l=0.45u
XMH2 half_max half_a half_b half_max sg13_hv_pmos w=1u l=0.45u
XMV1 vmax half_max vrect vmax sg13_hv_pmos w=1u l=0.45u
XMV2 vmax vrect half_max vmax sg13_hv_pmos w=1u l=0.45u

* join detector, a join draws current only while VRECT is above about 1.45 V
XDP vrect detect detect vmax sg13_hv_pmos w=0.3u l=5u          ; length sets the join level, 1.45 V at tt
XDM detect detect vss vss sg13_hv_nmos w=0.3u l=4u

* hold inverters on vmax
XIAP hold_a_n hold_a_h vmax vmax sg13_hv_pmos w=0.3u l=0.45u
XIAN hold_a_n hold_a_h vss vss sg13_hv_nmos w=0.3u l=0.45u
XIBP hold_b_n hold_b_h vmax vmax sg13_hv_pmos w=0.3u l=0.45u
XIBN hold_b_n hold_b_h vss vss sg13_hv_nmos w=0.3u l=0.45u

* gate of SA: fast release to vmax, slow pull-down against a weak pull-up
* While the half is more than a threshold below VRECT, as in the first join, the weak
* pull-up acts and XGAF lifts the copy's drain, so the detector alone meters the join.
* In a frame the half is near VRECT, both are off, and the IBIAS copy sets the ramp.
XGAR gate_a hold_a_n vmax vmax sg13_hv_pmos w=0.6u l=0.45u
XGAW gate_a half_a vrect vmax sg13_hv_pmos w=0.3u l=50u          ; lets the gate rise again while VRECT sags
XGAD gate_a detect pull_a vss sg13_hv_nmos w=0.6u l=4u          ; 2x the detector current, a ramp of about 1 us
XGAE pull_a hold_a_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XGAI gate_a hold_a_n sink_a vss sg13_hv_nmos w=0.3u l=0.45u
XGAB sink_a ibias vss vss sg13_hv_nmos w=1u l=4u                ; IBIAS copy, 100 nA
XGAF sink_a half_a vrect vmax sg13_hv_pmos w=0.3u l=0.45u       ; swamps the copy while the half is a threshold below VRECT
XCGA gate_a vrect cap_cmim w=11.5u l=11.5u                       ; 0.2 pF to VRECT, keeps SA off while VRECT rises from 0

* gate of SB
XGBR gate_b hold_b_n vmax vmax sg13_hv_pmos w=0.6u l=0.45u
XGBW gate_b half_b vrect vmax sg13_hv_pmos w=0.3u l=50u
XGBD gate_b detect pull_b vss sg13_hv_nmos w=0.6u l=4u
XGBE pull_b hold_b_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XGBI gate_b hold_b_n sink_b vss sg13_hv_nmos w=0.3u l=0.45u
XGBB sink_b ibias vss vss sg13_hv_nmos w=1u l=4u
XGBF sink_b half_b vrect vmax sg13_hv_pmos w=0.3u l=0.45u
XCGB gate_b vrect cap_cmim w=11.5u l=11.5u

* rejoin at once on an abort
* The IBIAS ramp takes about 2 us to open a switch, and in that time the parallel clamp
* or the load takes VRECT far below the held half, so an abort pulls both gates down.
XGAK gate_a abort_h vss vss sg13_hv_nmos w=1u l=0.45u          ; outruns XGAR until the hold drops
XGBK gate_b abort_h vss vss sg13_hv_nmos w=1u l=0.45u

* switches, wells on vmax
XSA half_a gate_a vrect vmax sg13_hv_pmos w=20u l=0.45u ng=4      ; 1 kOhm when on, 30 ns with a half
XSB half_b gate_b vrect vmax sg13_hv_pmos w=20u l=0.45u ng=4

* PMOS wells to substrate, each the kit's ddnwpsub as an isolbox with its p-well on its n-well
XWM vmax vmax vss isolbox w=30u l=20u
XWH half_max half_max vss isolbox w=4u l=6u

* estimated wiring
Cwire_vmax vmax vss 20f
Cwire_half_max half_max vss 5f
Cwire_detect detect vss 2f
Cwire_sink_a sink_a vss 1f
Cwire_sink_b sink_b vss 1f
.ends reservoir
