* jamrect shunt clamp
.subckt clamp vrect vss parallel_h nobias_h

* sense divider, 100 units of 1.18 Mohm
xr_low t_low vss vss rhigh w=0.5u l=400u b=30 ; 31 units, thin gate at 0.31 of VRECT
xr_mid tap4 t_low vss rhigh w=0.5u l=392.4u b=28 ; 28.45 units, 4-stage tap at 0.594
xr_step tap2 tap4 vss rhigh w=0.5u l=324u b=0 ; 0.81 units, 50 mV between the 2- and 4-stage levels
xr_start taps tap2 vss rhigh w=0.5u l=444u b=3 ; 4.44 units, start tap at 0.647
xr_top vrect taps vss rhigh w=0.5u l=403.4u b=34 ; 35.30 units

* The rhigh's own capacitance to the substrate, about 40 fF a unit, holds the
* taps back for tens of microseconds. Each tap therefore has a capacitor to VRECT
* that sets the same ratio with that capacitance and the gates on the tap,
* sized in a transient of the cell 300 ns after a 10 ns step of VRECT.
xc_low t_low vrect cap_cmim w=19.41u l=19.41u ; 0.57 pF
xc_tap4 tap4 vrect cap_cmim w=24.79u l=24.79u ; 0.92 pF
xc_tap2 tap2 vrect cap_cmim w=10.43u l=10.43u ; 0.16 pF
xc_taps taps vrect cap_cmim w=32.27u l=32.27u ; 1.56 pF

* start gate, at VRECT while nobias_h is high
xm_nb_p nb_n nobias_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xm_nb_n nb_n nobias_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xm_stg stg nb_n vrect vrect sg13_hv_pmos w=1u l=0.5u
xr_stg stg vss vss rhigh w=0.5u l=400u b=9 ; 12 Mohm, with its own capacitance the move starts about 1 us after nobias_h falls
xc_stg stg vss cap_cmim w=8u l=8u ; 0.1 pF

* configuration select
xm_par_p par_n parallel_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xm_par_n par_n parallel_h vss vss sg13_hv_nmos w=0.5u l=0.5u

* tail reference
xr_ref vrect nr vss rhigh w=0.5u l=400u b=59 ; 71 Mohm, 13 nA at 1.45 V, tt, and alive from 0.6 V
xm_ref_d nr nr vss vss sg13_hv_nmos w=1u l=4u
xc_ref nr vrect cap_cmim w=26u l=26u ; 1 pF, charges the diode on a start-up edge, which the 71 Mohm takes tens of microseconds to do
xm_tail s nr vss vss sg13_hv_nmos w=1u l=4u

* Extra tail while the start level holds and for a few microseconds after it.
* The move to the operating level lifts the shunt gate through xc_ff, and the
* 13 nA tail alone would take that charge off at about 50 mV/us.
xm_bg bg nb_n vrect vrect sg13_hv_pmos w=1u l=0.5u
xr_bg bg vss vss rhigh w=0.5u l=400u b=19 ; 24 Mohm
xc_bg bg vrect cap_cmim w=12u l=12u ; 0.22 pF, about 5 us with the rhigh, and lifts bg with a start-up ramp below the threshold of xm_bg
xm_boost s bg bs vss sg13_hv_nmos w=2u l=2u
xr_boost bs vss vss rhigh w=0.5u l=520u b=0 ; 1.5 Mohm, 0.35 uA at 1.15 V and 0.15 uA at 0.8 V; more at 1.15 V costs the start level its phase margin

* threshold-difference pair, one thick device for each level
* The level is where the thick current equals the thin one, about 0.42 V of tap
* difference, which tracks over corners far better than either threshold.
xm_thick_start pd taps s_start vss sg13_hv_nmos w=2u l=2u
xm_thick2 pd tap2 s2 vss sg13_hv_nmos w=2u l=2u
xm_thick4 pd tap4 s4 vss sg13_hv_nmos w=2u l=2u
xm_thin dt t_low s vss sg13_lv_nmos w=2u l=2u ; thin oxide, every terminal under 0.65 of VRECT

* level switches
* The start device works beside the 2-stage one, so the thick side never goes
* dark. Its switch opens as stg falls, which slides the level up in about 1 us.
xm_on_start s_start stg s vss sg13_hv_nmos w=1u l=0.5u
xm_on2 s2 parallel_h s vss sg13_hv_nmos w=1u l=0.5u
xm_on4 s4 par_n s vss sg13_hv_nmos w=1u l=0.5u

* thin drain held near 0.65 of VRECT less a threshold
xm_shield pd2 taps dt vss sg13_hv_nmos w=4u l=0.5u

* While the boost is on, half the thin current also comes straight from the shunt
* gate. Below about 1 V the mirror path has no headroom, and a slow start-up ramp
* would otherwise stall where xc_ff has lifted the gate.
xm_direct g bg gd vss sg13_hv_nmos w=1u l=0.5u
xm_shield_g gd taps dt vss sg13_hv_nmos w=4u l=0.5u

* mirrors onto the shunt gate, rail to rail
xm_load pd pd vrect vrect sg13_hv_pmos w=4u l=1u ; wide, the mirrors need headroom at the start level at ss_cold
xm_out g pd vrect vrect sg13_hv_pmos w=4u l=1u
xm_load2 pd2 pd2 vrect vrect sg13_hv_pmos w=4u l=1u
xm_out2 nd pd2 vrect vrect sg13_hv_pmos w=4u l=1u
xm_sink_d nd nd vss vss sg13_hv_nmos w=1u l=2u
xm_sink g nd vss vss sg13_hv_nmos w=1u l=2u

* shunt and its feed-forward
* xc_ff sets the gate at about 0.62 of VRECT on a start-up edge, so the shunt takes
* 0.5 mA near 1.2 V within tens of nanoseconds. More capacitance stalls a slow start-up.
xc_ff g vrect cap_cmim w=13u l=13u ; 0.25 pF
xm_shunt vrect g vss vss sg13_hv_nmos w=200u l=0.5u ng=20 ; 0.5 mA at a gate of 0.76 V, tt

* wire load estimates
Cwire_g g vss 5f
Cwire_s s vss 2f
Cwire_pd pd vss 2f
Cwire_dt dt vss 2f
Cwire_pd2 pd2 vss 2f
Cwire_nd nd vss 2f
Cwire_par_n par_n vss 2f
Cwire_nb_n nb_n vss 2f
Cwire_stg stg vss 2f
Cwire_bg bg vss 2f
Cwire_gd gd vss 2f
Cwire_bs bs vss 1f
.ends clamp
