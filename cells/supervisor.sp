* jamrect logic supply supervisor
.subckt supervisor vout vlogic vss reset_n

* switch and its well, which follows the higher of VOUT and VLOGIC
xmsw vlogic swg vout swell sg13_lv_pmos w=20u l=0.13u ng=4 ; under 5 mV drop at 10 uA of logic current
xmwa swell vlogic vout swell sg13_lv_pmos w=1u l=0.13u
xmwb swell vout vlogic swell sg13_lv_pmos w=1u l=0.13u

* switch gate, an inverter from VLOGIC on VOUT, so the switch opens once VOUT falls well below VLOGIC
xmgp swg vout vlogic vlogic sg13_lv_pmos w=0.5u l=0.5u ; strong, trips near VLOGIC less 0.3 V
xmgn swg vout vss vss sg13_lv_nmos w=0.3u l=4u ; weak

* logic reservoir
xcl vlogic vss cap_cmim w=115u l=115u ; 20 pF

* reset detector, trips near 1.0 V, held by feedback so no current flows while released
xmdn det vlogic dsrc vss sg13_hv_nmos w=4u l=1u ; thick-oxide threshold
xmdd dsrc dsrc vss vss sg13_lv_nmos w=1u l=2u ; adds one thin-oxide Vgs to the trip
xmdp det reset_n vlogic vlogic sg13_lv_pmos w=0.15u l=40u ; pull-up while reset, released after
xmdl det vss vlogic vlogic sg13_lv_pmos w=0.15u l=100u ; keeper for the falling trip, tens of nA
xcd det vlogic cap_cmim w=5u l=5u ; lifts det with VLOGIC so the detector powers up in reset

* output inverter, VLOGIC domain
xmop reset_n det vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u
xmon reset_n det vss vss sg13_lv_nmos w=0.5u l=0.13u

Cwire_swg swg vss 2f
Cwire_det det vss 2f
.ends supervisor
