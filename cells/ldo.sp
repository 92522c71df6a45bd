* jamrect LDO regulator
.subckt ldo vrect vout vss vref ibias off_h trim0 trim1

* error amplifier, feedback on the non-inverting input
xota vrect vss fb vref xc ibias ota

* pass device and its well
xmpass vout gate vrect pwell sg13_hv_pmos w=400u l=0.5u ng=40 ; 250 uA at 0.25 V drop with the gate near 0.75 V, tt
xmwa pwell vout vrect pwell sg13_hv_pmos w=2u l=0.5u ; well to VRECT while VRECT is higher
xmwb pwell vrect vout pwell sg13_hv_pmos w=2u l=0.5u ; well to VOUT while VOUT is higher

* The kit's isolbox with its p-well terminal on the n-well leaves exactly
* ddnwpsub(NWell, bn), which stands for the pass well's diode to the
* substrate here, because the sign-off device list has no ddnwpsub.
xwell_pass pwell pwell vss isolbox w=50u l=30u ; n-well around the 40 pass fingers and the selector

* gate stage bias
xmrb pb ibias vss vss sg13_lv_nmos w=1u l=2u ; IBIAS / 2
xmpb pb pb vrect vrect sg13_hv_pmos w=1u l=4u
xmps vcg pb vrect vrect sg13_hv_pmos w=1u l=4u ; 50 nA into the cascode stack
xmcd vcg vcg st vss sg13_hv_nmos w=1u l=1u ; same density as xmcg, so xc sits at the level of st
xmld st st vss vss sg13_lv_nmos w=1u l=20u ; sets xc near 0.3 V, above the sinks' saturation

* The OTA drives the low-impedance source xc of the common-gate device xmcg,
* and the compensation capacitor returns VOUT's current there (Ahuja). The
* pass gate then carries no Miller charge and follows VRECT through the pass
* device's own gate capacitance, so a 0.1 V fall of VRECT is not passed on to VOUT.
xms1 xc ibias vss vss sg13_lv_nmos w=1u l=2u ; three units, 150 nA
xms2 xc ibias vss vss sg13_lv_nmos w=1u l=2u
xms3 xc ibias vss vss sg13_lv_nmos w=1u l=2u
xmcg gate vcg xc vss sg13_hv_nmos w=3u l=1u ; 150 nA, gm 4 uS puts the xc pole near 3 times the loop's crossover
xmgu gate pd vrect vrect sg13_hv_pmos w=2u l=4u ; 150 nA pull-up, also the gate's slew after a load drop

* Replica of the sink and the common-gate device sets the pull-up, so that
* only random mismatch reaches the OTA as an offset current.
xmrs1 rx ibias vss vss sg13_lv_nmos w=1u l=2u
xmrs2 rx ibias vss vss sg13_lv_nmos w=1u l=2u
xmrs3 rx ibias vss vss sg13_lv_nmos w=1u l=2u
xmrc pd vcg rx vss sg13_hv_nmos w=3u l=1u ; matched to xmcg
xmpd pd pd vrect vrect sg13_hv_pmos w=2u l=4u ; matched to xmgu

* compensation
xcc xc vout cap_cmim w=115u l=115u ; 20 pF, crossover near 10 kHz with the OTA's 1.5 uS and a divider of 0.5

* feedback divider, 1 uA at 1.2 V
xrtop vout tc vss rhigh w=0.5u l=194u ; 574 kohm
xrcd tc td vss rhigh w=0.5u l=4.4u ; 13.3 kohm, tap for -50 mV
xrda td ta vss rhigh w=0.5u l=4.21u ; 12.8 kohm, tap for -25 mV
xrab ta tb vss rhigh w=0.5u l=4.03u ; 12.2 kohm, tap for +25 mV
xrbot tb db vss rhigh w=0.5u l=198u ; 586 kohm
xmds db run vss vss sg13_hv_nmos w=4u l=0.5u ; opens the divider while off, about 2 kohm on

* trim select, VOUT domain
xmi0p tn0 trim0 vout vout sg13_lv_pmos w=0.5u l=0.13u
xmi0n tn0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p tn1 trim1 vout vout sg13_lv_pmos w=0.5u l=0.13u
xmi1n tn1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmxan ta tn0 sx vss sg13_lv_nmos w=0.5u l=0.13u ; code 00
xmxap ta trim0 sx vout sg13_lv_pmos w=0.5u l=0.13u
xmxbn tb trim0 sx vss sg13_lv_nmos w=0.5u l=0.13u ; code 01
xmxbp tb tn0 sx vout sg13_lv_pmos w=0.5u l=0.13u
xmycn tc tn0 sy vss sg13_lv_nmos w=0.5u l=0.13u ; code 10
xmycp tc trim0 sy vout sg13_lv_pmos w=0.5u l=0.13u
xmydn td trim0 sy vss sg13_lv_nmos w=0.5u l=0.13u ; code 11
xmydp td tn0 sy vout sg13_lv_pmos w=0.5u l=0.13u
xmfxn sx tn1 fb vss sg13_lv_nmos w=0.5u l=0.13u
xmfxp sx trim1 fb vout sg13_lv_pmos w=0.5u l=0.13u
xmfyn sy trim1 fb vss sg13_lv_nmos w=0.5u l=0.13u
xmfyp sy tn1 fb vout sg13_lv_pmos w=0.5u l=0.13u

* enable, VRECT domain
xmrp run off_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xmrn run off_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xmoff gate run pwell pwell sg13_hv_pmos w=2u l=0.5u ; holds the pass gate at the higher of VRECT and VOUT while off, so a charged buffer cannot discharge backwards

* Pull the pass gate to VRECT once VOUT passes about 1.25 V, because the
* 150 nA pull-up alone lets VOUT reach 1.74 V after a cold start. The
* feedback tap is compared with VREF by a pair whose fb side is 1.5 times as
* wide, so it trips 25 mV above VREF and stays off in regulation and through
* the 10 to 2 uA load step. A lower trip fires on that step and starts a
* relaxation oscillation with the loop.
xmot ot pb vrect vrect sg13_hv_pmos w=0.75u l=1u ; 150 nA tail, short so that pb settles within 0.3 us of IBIAS
xmia1 ov vref ot ot sg13_lv_pmos w=0.5u l=1u
xmia2 ov vref ot ot sg13_lv_pmos w=0.5u l=1u
xmib1 dm fb ot ot sg13_lv_pmos w=0.75u l=1u ; 1.5 times as wide, 25 mV offset at 150 nA
xmib2 dm fb ot ot sg13_lv_pmos w=0.75u l=1u
xmnd dm dm vss vss sg13_lv_nmos w=0.5u l=2u
xmno ov dm vss vss sg13_lv_nmos w=0.5u l=2u
xmin pu ov vss vss sg13_hv_nmos w=0.3u l=0.45u ; off while ov sits near vss in regulation
xmil pu pb vrect vrect sg13_hv_pmos w=0.5u l=4u ; 25 nA load, small gate on pb
xmoe oe su vrect vrect sg13_hv_pmos w=2u l=0.5u ; blocks the pull-up while starting, since pu floats without IBIAS
xmop gate pu oe vrect sg13_hv_pmos w=4u l=0.5u ; fast pull of the pass gate

* start-up pull-down until IBIAS is present
xmpu su vout vrect vrect sg13_hv_pmos w=0.45u l=100u ; 30 nA at most in regulation, on only while VOUT is well below VRECT
xmdc su vout sd vss sg13_hv_nmos w=0.5u l=0.5u ; shields the thin-oxide detector
xmdet sd ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 ; IBIAS copy, three times the pull-up at 2.5 V
xmsx su off_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xmsu gate su vss vss sg13_hv_nmos w=4u l=0.5u ; turns the pass device fully on

* Hold xc at vss while starting, because VOUT would otherwise lift it through
* xcc and the unbiased sinks would need about 100 us to pull it back.
xmxs xc su vss vss sg13_hv_nmos w=0.5u l=0.5u

Cwire_gate gate vss 5f
Cwire_xc xc vss 3f
Cwire_vcg vcg vss 2f
Cwire_pd pd vss 2f
Cwire_fb fb vss 3f
Cwire_su su vss 2f
Cwire_pwell pwell vss 5f
Cwire_ov ov vss 2f
Cwire_pu pu vss 2f
Cwire_ot ot vss 2f
.ends ldo
