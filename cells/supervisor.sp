* jamrect logic supply supervisor
.subckt supervisor vout vlogic vss reset_n

* well of both switches, the higher of VOUT and VLOGIC
xmwa swell vlogic vout swell sg13_lv_pmos w=1u l=0.13u
xmwb swell vout vlogic swell sg13_lv_pmos w=1u l=0.13u

* VLOGIC stays off VOUT until VOUT nears regulation, then fills through a
* current limit, so the buffer alone carries the cold start and the LDO sees
* no step of more than the limit when the logic rail joins.
xmlim vlogic gate_limit vout swell sg13_lv_pmos w=0.3u l=3u ; about 3 uA at tt with 1.2 V of drive

* main switch, closed once the logic is out of reset
xmsw vlogic swg vout swell sg13_lv_pmos w=20u l=0.13u ng=4 ; under 5 mV drop at 10 uA of logic current

* main switch gate: open in reset or once VOUT falls well below VLOGIC
xmgp swg vout vlogic swell sg13_lv_pmos w=0.5u l=0.5u ; strong, trips near VLOGIC less 0.3 V
xmgr swg reset_n vout swell sg13_lv_pmos w=0.5u l=0.13u ; from VOUT itself, since the well lags it by a diode at first
xmgs swg reset_n gs vss sg13_lv_nmos w=0.3u l=0.13u
xmgn gs vout vss vss sg13_lv_nmos w=0.15u l=20u ; slow close, the rail is at most 0.2 V below VOUT by then
xcsw swg vout cap_cmim w=12u l=12u ; 0.2 pF to VOUT, holds the switch off while VOUT rises and slows its close to about 1 us

* VOUT level, same tap comparison as the reset below on a divider of its own
xrva vout u2 vss rhigh w=0.5u l=4412u ; 12 Mohm, upper tap at VOUT/2
xrvb u2 u1 vss rhigh w=0.5u l=3309u ; 9 Mohm, lower tap at VOUT/8
xrvc u1 vss vss rhigh w=0.5u l=1103u ; 3 Mohm
xmvl um u1 vss vss sg13_lv_nmos w=0.6u l=2u
xmvm1 um um swell swell sg13_lv_pmos w=0.3u l=1u ; mirror on the well, so the limiter stays off while a charged VLOGIC is above VOUT
xmvm2 gate_limit um swell swell sg13_lv_pmos w=0.3u l=1u
xmvh gate_limit u2 vss vss sg13_hv_nmos w=0.8u l=1u ; trips near 1.0 V at DC, a few microseconds late on a ramp
xcv gate_limit vout cap_cmim w=1.5u l=1.5u ; holds the limiter off while VOUT rises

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
Cwire_gs gs vss 1f
Cwire_gate_limit gate_limit vss 2f
Cwire_det det vss 2f
Cwire_m m vss 1f
Cwire_um um vss 1f
Cwire_t2 t2 vss 1f
Cwire_t1 t1 vss 1f
Cwire_u2 u2 vss 1f
Cwire_u1 u1 vss 1f
.ends supervisor
