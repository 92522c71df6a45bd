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
xmrb pb ibias vss vss sg13_hv_nmos w=1u l=2u ; IBIAS / 2
xmpb pb pb vrect vrect sg13_hv_pmos w=0.5u l=2u ; short mirrors on pb, 5 um2 of gate in all against 52 um2, so that pb follows IBIAS sooner
xmps vcg pb vrect vrect sg13_hv_pmos w=0.5u l=2u ; 50 nA into the cascode stack
xmcd vcg vcg st vss sg13_hv_nmos w=1u l=1u ; same density as xmcg, so xc sits at the level of st
xmld st st vss vss sg13_lv_nmos w=1u l=20u ; sets xc near 0.3 V, above the sinks' saturation

* The OTA drives the low-impedance source xc of the common-gate device xmcg,
* and the compensation capacitor returns VOUT's current there (Ahuja). The
* pass gate then carries no Miller charge and follows VRECT through the pass
* device's own gate capacitance, so a 0.1 V fall of VRECT is not passed on to VOUT.
xms1 xc ibias vss vss sg13_hv_nmos w=2u l=4u ; three units, 150 nA, large so that thick-oxide mismatch in weak inversion stays within the OTA's reach
xms2 xc ibias vss vss sg13_hv_nmos w=2u l=4u
xms3 xc ibias vss vss sg13_hv_nmos w=2u l=4u
xmcg gate vcg xc vss sg13_hv_nmos w=3u l=1u ; 150 nA, gm 4 uS puts the xc pole near 3 times the loop's crossover
xmgu gate pd vrect pwell sg13_hv_pmos w=4u l=8u ; matched to xmpd, 150 nA

* Replica of the sink and the common-gate device sets the pull-up, so that
* only random mismatch reaches the OTA as an offset current.
xmrs1 rx ibias vss vss sg13_hv_nmos w=2u l=4u
xmrs2 rx ibias vss vss sg13_hv_nmos w=2u l=4u
xmrs3 rx ibias vss vss sg13_hv_nmos w=2u l=4u
xmrc pd vcg rx vss sg13_hv_nmos w=3u l=1u ; matched to xmcg
xmpd pd pd vrect pwell sg13_hv_pmos w=4u l=8u ; matched to xmgu

* Shut the pull-up while the start-up pull-down is on. With IBIAS present
* after a brown-out the two otherwise balance, and the pass gate stays where
* VOUT collapses under load.
xmpo pd sun pwell pwell sg13_hv_pmos w=0.5u l=0.5u

* Hold pd at the pass well while off. Without IBIAS pd floats low, and the
* pull-up would then conduct from a pass gate held at a charged VOUT into VRECT.
xmpw pd run pwell pwell sg13_hv_pmos w=0.5u l=0.5u

* A sense copy of the pass device adds its current to the replica and to the
* sinks, so the class-A gate stage scales with the load and the pull-up slews
* the gate after a load drop. Both sides grow together, so the copy adds no
* offset. Its switch keeps it off while starting, when the sinks would charge
* xcc from VOUT.
xmsl sv pb vrect vrect sg13_hv_pmos w=1u l=1u ; caps the copy at 200 nA, since an unlimited copy latches the gate stage with the pass device fully on
xmsen sd1 gate sv pwell sg13_hv_pmos w=4u l=0.5u ; 1/100 of the pass device, 100 nA at 10 uA
xmsw sn sun sd1 vss sg13_hv_nmos w=1u l=0.5u
xmsn sn sn vss vss sg13_hv_nmos w=1u l=2u
xmsr rx sn vss vss sg13_hv_nmos w=1u l=2u
xmsk xc sn vss vss sg13_hv_nmos w=1u l=2u

* compensation
xcm gate vout cap_cmim w=18u l=18u ; 0.5 pF, damps the 2.5 MHz ringing of the gate stage with 20 pF on VOUT
xcc xc vout cap_cmim w=72.7u l=72.7u ; 8 pF, crossover near 25 kHz with the OTA's 1.5 uS and a divider of 0.5; 8 pF rather than 20, since it loads VOUT while starting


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

* start-up pull-down until VREF is present
xmpu su vout vrect vrect sg13_hv_pmos w=0.45u l=100u ; 30 nA at most in regulation, on only while VOUT is well below VRECT
* su comes back whenever VREF goes. In a brown-out VOUT and VRECT fall together, so
* xmpu stays off, and the loop, comparing fb with a VREF at 0 V, held the pass device
* off after the RF returned: VOUT stayed near 0.85 V while VRECT rose to 1.5 V
* (brownout, tt). VREF's 1 uA through xmvr outweighs this one in regulation.
xmsq su vss vrect vrect sg13_hv_pmos w=0.5u l=40u ; about 0.1 uA, lifts su's 0.4 pF by 0.25 V/us

* Release the pass device as soon as VREF arrives, because the IBIAS pin
* takes about 1 us to settle and VRECT may leave its start level before.
* VREF alone holds su low: an IBIAS copy here kept su low for microseconds
* after a brown-out took the system's bias away, while the loop, with VREF
* gone, turned the pass device off and VOUT fell to 0.6 V.
xmvc su vout sv2 vss sg13_hv_nmos w=1u l=0.5u ; shields the thin-oxide device
xmvr sv2 vref vss vss sg13_lv_nmos w=2u l=0.5u ; about 1 uA at VREF 0.6 V, tt

* Preset pb while starting, so that pb and the cascode bias vcg are near
* their levels when IBIAS arrives. From IBIAS alone they took 2 us more.
xmpbs pb su vss vss sg13_hv_nmos w=0.5u l=8u

xmsx su off_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xcsu su vrect cap_cmim w=14u l=14u ; 0.3 pF, lifts su with a fast VRECT ramp while xmpu is still weak
xmsip sun su vrect vrect sg13_hv_pmos w=0.5u l=2u
xmsin sun su vss vss sg13_hv_nmos w=0.5u l=2u

xmsu gate su vss vss sg13_hv_nmos w=4u l=0.5u ; turns the pass device fully on, against the gate's coupling to a 8 V/us VRECT ramp

* Hold xc at vss while starting, so that a fast VOUT edge cannot lift it
* through xcc and the gate stage has its pull-down when IBIAS arrives.
xmxs xc su vss vss sg13_hv_nmos w=20u l=0.5u ; sinks the 170 uA that a 17 V/us edge pushes through xcc

* Class-AB boost of the gate stage. Two small pairs compare fb with VREF, each
* with one side wider, so that each leaves a dead zone on fb: 5 mV above VREF
* for the pull-up and 16 mV below it for the pull-down. Beyond it only the
* excess of the narrow side's current over a copy of the wide side's reaches a
* mirror of gain 70, so the boost carries nothing in regulation and microamps
* once VOUT is some tens of millivolts from its target. The mirrors are thick
* oxide, because thin-oxide ones leaked enough at ff_hot to hold VOUT at 1.05 V.

* Open both tails while starting, since the preset pb turns them fully on.
xmte tsw su vrect vrect sg13_hv_pmos w=1u l=0.5u

* pull-up boost, VOUT high
xmut ut pb tsw vrect sg13_hv_pmos w=1u l=1u ; 200 nA, so that the excess charges ub fast
xmua ua fb ut ut sg13_lv_pmos w=1.05u l=1u
xmub ub vref ut ut sg13_lv_pmos w=1u l=1u
xmuad ua ua vss vss sg13_lv_nmos w=4u l=2u
xmuac ub ua vss vss sg13_lv_nmos w=4u l=2u
xmud ub ub vss vss sg13_hv_nmos w=0.5u l=4u
xmuo pd ub vss vss sg13_hv_nmos w=4u l=0.45u ; 70 times xmud, small so that ub rises fast, and xmgu copies the pull onto the gate
xmus ub su vss vss sg13_hv_nmos w=0.5u l=0.5u
xmuf ub off_h vss vss sg13_hv_nmos w=0.5u l=0.5u

* pull-down boost, VOUT low
xmdt nt pb tsw vrect sg13_hv_pmos w=0.5u l=2u ; 50 nA
xmda na fb nt nt sg13_lv_pmos w=1u l=1u
xmdb nb vref nt nt sg13_lv_pmos w=2u l=1u
xmdbd nb nb vss vss sg13_lv_nmos w=4u l=2u
xmdbc na nb vss vss sg13_lv_nmos w=4u l=2u
xmdd na na vss vss sg13_hv_nmos w=0.5u l=4u
xmdo gate na vss vss sg13_hv_nmos w=2u l=0.45u ; 35 times xmdd
xmds1 na su vss vss sg13_hv_nmos w=0.5u l=0.5u
xmds2 na off_h vss vss sg13_hv_nmos w=0.5u l=0.5u


* Gate floor. While VOUT is under its target the loop would drive the pass gate
* to 0 V, from where it must climb about 0.55 V before the pass device lets go
* of VRECT, and VOUT followed the clamp's move 80 to 150 mV past its target.
* A copy of the pass device, always saturated, compares the current that the
* gate allows with a sink of about 1 uA; its excess pulls pd, so that the pull-up
* holds the gate where the pass device could carry about 800 uA, well above the
* largest load, and stops the pull-down boost. The gate then climbs about 0.25 V
* at the handover. The floor is open while starting, because with the gate held at
* ground its copy drew 4.3 uA and pushed 2.5 uA into the gate, more than the
* rectifier gives at -12 dBm (tt, VRECT 1.0 V).
xmfe fsw su vrect pwell sg13_hv_pmos w=1u l=0.5u ; opens the copy while starting, when the gate is held at ground
xmfc fl gate fsw pwell sg13_hv_pmos w=0.5u l=0.5u ; 1/800 of the pass device, 12 nA at a 10 uA load
xmfs fl ibias vss vss sg13_hv_nmos w=10u l=1u ; about 1 uA, 20 IBIAS units: the floor at about 800 uA of pass current; at 400 uA it held VOUT at 1.08 V under 250 uA
xmfd fl fl vss vss sg13_hv_nmos w=1u l=1u ; takes the copy's excess over the sink
xmfo pd fl vss vss sg13_hv_nmos w=4u l=1u ; 4 times the excess onto pd, and xmgu copies it onto the gate
xmfn na fl vss vss sg13_hv_nmos w=4u l=1u ; so that the floor and the pull-down boost do not fight in dropout
xmfz fl su vss vss sg13_hv_nmos w=0.5u l=0.5u ; holds fl while starting, against the open copy's leakage

Cwire_gate gate vss 5f
Cwire_xc xc vss 3f
Cwire_vcg vcg vss 2f
Cwire_pd pd vss 2f
Cwire_fb fb vss 3f
Cwire_su su vss 2f
Cwire_pwell pwell vss 5f
Cwire_sun sun vss 2f
Cwire_sn sn vss 2f
Cwire_sv sv vss 2f
Cwire_sv2 sv2 vss 2f
Cwire_ut ut vss 2f
Cwire_ua ua vss 2f
Cwire_ub ub vss 2f
Cwire_nt nt vss 2f
Cwire_na na vss 2f
Cwire_nb nb vss 2f
Cwire_fl fl vss 2f
Cwire_fsw fsw vss 1f
Cwire_tsw tsw vss 1f
.ends ldo
