* jamrect logic supply supervisor
.subckt supervisor vout vlogic vss reset_n nobias_h

* join, closed once IBIAS is present
* VLOGIC's 20 pF would otherwise load VOUT through a cold start and slow it. The
* gate is the VRECT-domain nobias_h, so the join opens again in a brown-out.
xmjoin vsup nobias_h vout vout sg13_hv_pmos w=2u l=1u ; about 10 uA saturated, 20 kohm closed, 20 mV at the logic's 1 uA

* switch and its well, which follows the higher of the joined VOUT and VLOGIC
xmsw vlogic swg vsup swell sg13_lv_pmos w=20u l=0.13u ng=4 ; under 5 mV drop at 10 uA of logic current
xmwa swell vlogic vsup swell sg13_lv_pmos w=1u l=0.13u
xmwb swell vsup vlogic swell sg13_lv_pmos w=1u l=0.13u

* switch gate, an inverter from VLOGIC on the joined VOUT, so the switch opens once VOUT falls well below VLOGIC
xmgp swg vsup vlogic vlogic sg13_lv_pmos w=0.5u l=0.5u ; strong, trips near VLOGIC less 0.3 V
xmgn swg vsup vss vss sg13_lv_nmos w=0.3u l=4u ; weak

* logic reservoir
xcl vlogic vss cap_cmim w=115u l=115u ; 20 pF

* divider of VLOGIC, 50 nA at 1.2 V
xra vlogic t2 vss rhigh w=0.5u l=4412u ; 12 Mohm, upper tap at VLOGIC/2
xrb t2 t1 vss rhigh w=0.5u l=3309u ; 9 Mohm, lower tap at VLOGIC/8
xrc t1 vss vss rhigh w=0.5u l=1103u ; 3 Mohm

* The reset releases where the thick-oxide device on the upper tap sinks the
* current of the thin-oxide device on the lower tap. That happens where the
* difference of the taps equals the difference of their gate voltages, which
* tracks over corners far better than either threshold alone.
xmlv m t1 vss vss sg13_lv_nmos w=0.6u l=2u ; thin oxide, a few nA at the trip at tt
xmm1 m m vlogic vlogic sg13_lv_pmos w=0.3u l=1u ; small gates, the mirror pole must follow tens of pA at ss_cold
xmm2 det m vlogic vlogic sg13_lv_pmos w=0.3u l=1u ; mirror 1:1
xmhv det t2 vss vss sg13_hv_nmos w=0.9u l=1u ; thick oxide, width sets the trip near 1.0 V

* hysteresis, a second thick-oxide device once released
xmys det reset_n hy vss sg13_lv_nmos w=0.15u l=0.13u
xmhy hy t2 vss vss sg13_hv_nmos w=0.9u l=4u ; about a quarter strength, lowers the falling trip

xcd det vlogic cap_cmim w=1.5u l=1.5u ; lifts det with VLOGIC so the detector powers up in reset

* output inverter, VLOGIC domain
xmop reset_n det vlogic vlogic sg13_lv_pmos w=0.5u l=0.13u
xmon reset_n det vss vss sg13_lv_nmos w=0.5u l=0.13u

Cwire_swg swg vss 2f
Cwire_vsup vsup vss 3f
Cwire_det det vss 2f
Cwire_m m vss 1f
Cwire_t2 t2 vss 1f
Cwire_t1 t1 vss 1f
.ends supervisor
