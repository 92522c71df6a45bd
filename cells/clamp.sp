* jamrect shunt clamp
.subckt clamp vrect vss parallel_h nobias_h

* sense divider, fixed, 100 units of 1.18 Mohm
xr_low t_low vss vss rhigh w=0.5u l=400u b=30 ; 31 units, thin gate at 0.31 of VRECT
xr_mid tap4 t_low vss rhigh w=0.5u l=392.4u b=28 ; 28.45 units
xr_step tap2 tap4 vss rhigh w=0.5u l=324u b=0 ; 0.81 units, the 4-stage step
xr_start taps tap2 vss rhigh w=0.5u l=409.6u b=4 ; 5.12 units
xr_top vrect taps vss rhigh w=0.5u l=407.3u b=33 ; 34.62 units

* The rhigh's own capacitance to the substrate is about 38 fF a unit. Each tap gets
* a capacitor to VRECT in the ratio of the resistors, so the taps follow VRECT on a fast edge.
xc_low t_low vrect cap_cmim w=18.4u l=18.4u ; 0.51 pF
xc_tap4 tap4 vrect cap_cmim w=23.3u l=23.3u ; 0.81 pF
xc_tap2 tap2 vrect cap_cmim w=10.7u l=10.7u ; 0.17 pF
xc_taps taps vrect cap_cmim w=30.9u l=30.9u ; 1.43 pF

* level select, 2 or 4 stages
xm_par_p par_n parallel_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xm_par_n par_n parallel_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xm_sel2 opt par_n tap2 tap2 sg13_hv_pmos w=4u l=0.5u ; well on the tap, its gate swings only the tap voltage
xm_sel4 opt parallel_h tap4 tap4 sg13_hv_pmos w=4u l=0.5u

* start level while nobias_h is high
xm_sels selr start_n taps taps sg13_hv_pmos w=4u l=0.5u
xm_selo selr start opt opt sg13_hv_pmos w=4u l=0.5u

* PMOS wells on the taps
xw_tap2 tap2 tap2 vss isolbox w=6u l=4u
xw_tap4 tap4 tap4 vss isolbox w=6u l=4u
xw_taps taps taps vss isolbox w=6u l=4u
xw_opt opt opt vss isolbox w=6u l=4u

* The thick gate slides to a new tap through 4.7 Mohm, so VRECT moves in about 1 us.
xr_slide sel selr vss rhigh w=0.5u l=400u b=3 ; 4 units
xc_sel sel vrect cap_cmim w=10u l=10u ; 0.15 pF, with the rhigh and the gate in the 2-stage ratio

* delay after nobias_h falls
xm_hold start_n nobias_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xr_delay vrect start_n vss rhigh w=0.5u l=400u b=7 ; 9.4 Mohm
xc_delay start_n vss cap_cmim w=8u l=8u ; 0.1 pF
xm_start_p start start_n vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xm_start_n start start_n vss vss sg13_hv_nmos w=0.5u l=0.5u

* reference current for the tail
xm_ref nr vss vrect vrect sg13_hv_pmos w=0.3u l=400u ; about 10 nA at 1.45 V
xm_ref_d nr nr vss vss sg13_hv_nmos w=1u l=4u
xm_tail s nr vss vss sg13_hv_nmos w=1u l=4u

* Extra tail while the start level holds and for a few microseconds after it,
* so the amplifier can take the charge that the VRECT ramp puts through xc_ff.
xr_boost start bst vss rhigh w=0.5u l=400u b=15 ; 19 Mohm
xc_boost bst vss cap_cmim w=8u l=8u ; 0.1 pF
xm_boost s bst vss vss sg13_hv_nmos w=0.3u l=10u ; 0.5 uA with its gate at 1.15 V

* threshold-difference pair
xm_thick pd sel s vss sg13_hv_nmos w=2u l=2u
xm_thin dt t_low s vss sg13_lv_nmos w=2u l=2u
xm_shield pd2 taps dt vss sg13_hv_nmos w=4u l=0.5u ; keeps the thin drain near 0.65 of VRECT less a threshold

* mirrors onto the shunt gate, which swings from rail to rail
xm_load pd pd vrect vrect sg13_hv_pmos w=1u l=2u
xm_out g pd vrect vrect sg13_hv_pmos w=1u l=2u
xm_load2 pd2 pd2 vrect vrect sg13_hv_pmos w=1u l=2u
xm_out2 nd pd2 vrect vrect sg13_hv_pmos w=1u l=2u
xm_sink_d nd nd vss vss sg13_hv_nmos w=1u l=2u
xm_sink g nd vss vss sg13_hv_nmos w=1u l=2u

* shunt and its feed-forward
xc_ff g vrect cap_cmim w=32u l=32u ; 1.5 pF
xm_shunt vrect g vss vss sg13_hv_nmos w=200u l=0.5u ng=20

Cwire_g g vss 5f
Cwire_sel sel vss 2f
Cwire_s s vss 2f
Cwire_pd pd vss 2f
Cwire_dt dt vss 2f
Cwire_pd2 pd2 vss 2f
Cwire_nd nd vss 2f
Cwire_start start vss 2f
Cwire_start_n start_n vss 2f
Cwire_par_n par_n vss 2f
.ends clamp
