* jamrect shunt clamp
.subckt clamp vrect vss vref ibias parallel_h

* sense divider, taps at 0.25 and 0.4 of VRECT
xrtop vrect t40 vss rhigh w=0.5u l=400u b=35 ; 36 units of 1.14 Mohm, 29 nA at 2.0 V in all
xrmid t40 t25 vss rhigh w=0.5u l=400u b=8 ; 9 units
xrbot t25 vss vss rhigh w=0.5u l=400u b=14 ; 15 units

* Each tap gets the same ratio from a capacitor to VRECT as from the
* resistors, against the rhigh's own 0.34 pF and about 0.86 pF at the taps.
* Without them the sense node settles in about 10 us after a step.
xc25 t25 vrect cap_cmim w=9u l=9u ; 0.12 pF
xc40 t40 vrect cap_cmim w=19.5u l=19.5u ; 0.57 pF

* threshold select, 2.4 V in series and 1.5 V in parallel
xmip parb parallel_h vrect vrect sg13_hv_pmos w=0.5u l=0.5u
xmin parb parallel_h vss vss sg13_hv_nmos w=0.5u l=0.5u
xms25 t25 parb sense vss sg13_hv_nmos w=0.5u l=0.5u
xms40 t40 parallel_h sense vss sg13_hv_nmos w=0.5u l=0.5u

* bias from IBIAS, which flows into the pin
xmb nb nb vss vss sg13_hv_nmos w=1u l=2u ; 100 nA reference
xmbc ibias ibias nb vss sg13_lv_nmos w=2u l=1u ; lifts the pin to about 0.9 V to drive the replica cascode
xmbr pr nb vss vss sg13_hv_nmos w=0.5u l=10u ; 10 nA floor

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

* coarse clamp, on in 2 stages with or without bias
* The shunt's gate sits one sense diode below VRECT, set by a resistor that loses
* about as much with temperature as the threshold does, so the level moves by
* about 0.1 V over the corners at 1 mA (1.83 to 2.0 V in DC sweeps).
xmks vrect vrect ks vss sg13_hv_nmos w=0.5u l=2u ; sense diode, about 1 uA at the trip
xmkon ks parallel_h gc vss sg13_hv_nmos w=1u l=0.5u ; opens the sense path in 4 stages
xrk gc vss vss rhigh w=0.5u l=180u b=0 ; 0.49 Mohm, a threshold's worth at 1 uA
xckf gc vrect cap_cmim w=16u l=16u ; 0.38 pF, the gate follows a fast start-up edge at once
xmkoff gc parb vss vss sg13_hv_nmos w=2u l=0.5u ; holds the gate down in 4 stages
xmsc vrect gc vss vss sg13_hv_nmos w=200u l=0.5u ng=20 ; 1 mA at 1.83 to 2.0 V

Cwire_gf gf vss 5f
Cwire_gc gc vss 5f
Cwire_ks ks vss 1f
Cwire_sense sense vss 3f
Cwire_tail tail vss 3f
Cwire_pr pr vss 2f
Cwire_nb nb vss 2f
Cwire_nobias nobias vss 2f
Cwire_rep rep vss 2f
Cwire_dm dm vss 2f
.ends clamp
