* jamrect shunt clamp
.subckt clamp vrect vss vref ibias parallel_h

* sense divider, taps at 0.25 and 0.3 of VRECT
xrtop vrect t30 vss rhigh w=0.5u l=400u b=41 ; 42 units of 1.14 Mohm, 29 nA at 2.0 V in all
xrmid t30 t25 vss rhigh w=0.5u l=400u b=2 ; 3 units
xrbot t25 vss vss rhigh w=0.5u l=400u b=14 ; 15 units

* Each tap gets the same ratio from a capacitor to VRECT as from the
* resistors, against the rhigh's own 0.34 pF and 0.86 pF at the taps.
* Without them the sense node settles in about 10 us after a step.
xc25 t25 vrect cap_cmim w=9u l=9u ; 0.12 pF
xc30 t30 vrect cap_cmim w=15.6u l=15.6u ; 0.37 pF

* threshold select, 2.4 V in series and 2.0 V in parallel
xmip parb parallel_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xmin parb parallel_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xms25 t25 parb sense vss sg13_hv_nmos w=0.5u l=0.5u
xms30 t30 parallel_h sense vss sg13_hv_nmos w=0.5u l=0.5u

* bias from IBIAS, which flows into the pin
xmb nb nb vss vss sg13_hv_nmos w=1u l=2u ; 100 nA reference
xmbc ibias ibias nb vss sg13_lv_nmos w=2u l=1u ; lifts the pin to about 0.9 V to drive the replica cascode
xmbr pr nb vss vss sg13_hv_nmos w=0.5u l=10u ; 10 nA floor
xmbd gc ibias vss vss sg13_hv_nmos w=4u l=0.5u ; driven from the pin, tens of uA, holds the coarse gate down while IBIAS is present

* tail from the floor plus a replica of the fine shunt
xmrep rep gf vss vss sg13_hv_nmos w=2u l=0.5u ; 1/100 of the shunt, slew and integrator speed scale with the shunt current
xmrc pr ibias rep vss sg13_hv_nmos w=10u l=0.5u ; off without IBIAS, so the replica can't latch the shunt on
xmpr pr pr vrect vrect sg13_hv_pmos w=4u l=1u ; 20 uA at 2 mA of shunt current
xmpt tail pr vrect vrect sg13_hv_pmos w=8u l=1u ; twice the reference

* gain stage, integrating onto the fine gate
xmps dm sense tail vrect sg13_hv_pmos w=4u l=1u ; gm/ID 25 at the 10 nA floor
xmpv gf vref tail vrect sg13_hv_pmos w=4u l=1u ; matched to xmps
xmnd dm dm vss vss sg13_hv_nmos w=4u l=1u ; wide, so the mirror adds no offset at 10 uA a side
xmno gf dm vss vss sg13_hv_nmos w=4u l=1u
xmk gf gf vss vss sg13_hv_nmos w=0.5u l=50u ; leaker, 0.4 nA at the 10 uA point

* Without IBIAS nobias is high and shorts the fine gate, because a ramp through
* xcf would otherwise turn the shunt on and stall the start-up, and with VREF
* absent the gain stage would leave the shunt drawing from a charged buffer.
xcnb nobias vrect cap_cmim w=12u l=12u ; 0.2 pF, 60 nA at 0.3 V/us
xmnn nobias ibias vss vss sg13_hv_nmos w=2u l=0.5u ; driven from the pin, holds it low against fast ramps while biased
xmnw nobias vss vrect vrect sg13_hv_pmos w=0.45u l=100u ; 30 nA at 2.4 V, holds the fine gate low whenever IBIAS is absent, ramp or not
xmsw gf nobias vss vss sg13_hv_nmos w=20u l=0.5u ; sinks the xcf current from VRECT of 0.6 V up

* Above the zero of the gain stage (G/xcf, a few kHz to 2 MHz) the gate
* follows VRECT through xcf, so the shunt acts as a diode and the loop has
* its one pole on VRECT. Crossover is 0.5 to 300 MHz over 10 uA to 1 mA and
* 5 to 65 pF, and stays below the shunt's own transit frequency.
xcf gf vrect cap_cmim w=32u l=32u ; 1.5 pF, about four times the shunt's gate capacitance
xmsf vrect gf vss vss sg13_hv_nmos w=200u l=0.5u ng=20 ; 2 mA at Vgs 0.87 V, tt

* coarse clamp, stack reference mirrored onto its own shunt and gate resistor
xmkp pc pc vrect vrect sg13_hv_pmos w=1u l=2u
xmk1 pc pc k1 vss sg13_hv_nmos w=1u l=2u
xmk2 k1 k1 k2 vss sg13_hv_nmos w=1u l=2u
xmk3 k2 k2 vss vss sg13_hv_nmos w=1u l=2u ; four drops, under 1 nA at 2.0 V, tt
xmkm gc pc vrect vrect sg13_hv_pmos w=25u l=1u ng=4 ; about 50 times the stack current, small gate keeps the stack node fast
xrk gc vss vss rhigh w=0.5u l=400u b=2 ; 3.4 Mohm, 2 us with the shunt gate
xckf gc vrect cap_cmim w=8u l=8u ; 0.1 pF, under 0.3 V on the gate at a 0.3 V/us start-up ramp
xmsc vrect gc vss vss sg13_hv_nmos w=200u l=0.5u ng=20 ; 2 mA at 2.42 V, tt

Cwire_gf gf vss 5f
Cwire_gc gc vss 5f
Cwire_sense sense vss 3f
Cwire_tail tail vss 3f
Cwire_pr pr vss 2f
Cwire_nb nb vss 2f
Cwire_nobias nobias vss 2f
Cwire_rep rep vss 2f
Cwire_dm dm vss 2f
.ends clamp
