Design notes
============

Each design failure met while building jamrect is kept here with its cause and its fix, so that you can see why a block looks the way it does. The run that showed each failure is named.

Rectifier section
-----------------

The transient of the core stopped with "timestep too small" whenever a pump node's well went about 0.25 V below ground (core hand deck, tt). ngspice-45 steps the diode sidewall charge above fcs times php, and the kit's ddnwpsub has that sidewall term. The section's wells use a copy of the kit's well diode in which each sidewall junction is written as a bottom junction of its own. The copy has the kit's capacitance, and its DC current differs by about 0.3 pA.

The first diodes, 20 um by 0.2 um, made the rectifier 42 % efficient at the -6 dBm point (core hand deck, tt). Diodes of 40 um by 0.15 um with 2 pF coupling capacitors give about 48 %.

Configuration switches
----------------------

MA, a 100 um thick-oxide PMOS, gets only about half of VRECT as gate drive and dropped 0.1 V at 50 uA, which starved the series configuration (core hand deck, tt). It is now 400 um wide and drops about 40 mV.

Matching network
----------------

A shunt capacitor at the antenna and a series coil cannot match 2 kohm with only 0.35 pF at RFIN, which needs at least 0.58 pF. A 0.25 pF cap_cmim on RF inside the core makes up the difference.

Reservoir
---------

The halves charged to 0.84 V while held during a cold start, because the switch gate was undriven at low VRECT (reservoir hand deck, tt). The 0.2 pF gate capacitor now goes to VRECT instead of ground.

A fast gate ramp at the first join pulled VRECT down to 1.24 V, and to 0.67 V once the gate capacitor was on VRECT. The gate is now pulled down at twice a VRECT-driven detector current against a weak pull-up. From a 2.2 V, 40 kohm source VRECT stayed at or above 1.45 V through the join, and the halves charged in about 9 us.

Guard
-----

The abort offset came out at 165 mV with a sink of three times the unit current and at 45 mV with one. A sink of 2.2 times gives 95 mV (guard bench, tt).

Comparator
----------

The first StrongARM ignored its inputs and always pulled one side low (comp bench, tt). A 200 uA tail gave almost no integration gain, and a NAND output latch loaded the two sides unequally with its state. A 24 uA tail and equal inverters in front of a NOR latch fixed it.

The NOR latch's operating point landed on its metastable point and drew 40 uA from half B, which dropped half B by 90 mV through the bench's 1 kohm and gave a wrong first decision at ff_hot and 2.5 V. The latch is now skewed toward a low output.

The latch pair's mismatch set the offset: 7.5 mV with 4 um by 1 um devices and 11 mV with 2 um by 4 um. Wide, short devices (16 um by 0.5 um) give 5 to 7 mV (hand Monte Carlo, 20 seeds, tt).

A cross-coupled selector of the higher half conducts only when the halves differ by more than a threshold, 0.62 to 0.8 V, which they never do at a strobe. The comparator is therefore supplied from half B, which a strobe finds within 0.1 V of half A because the guard aborts any larger droop.

Controller
----------

An abort flag that was still pending was applied again at every cycle and overrode a later FORCE or EN change, and the flags also masked the forced outputs (logic bench). An abort is now taken once, and FORCE clears the flags.

SystemVerilog reserves force, so the controller's FORCE port is named force_mode.

Error amplifier
---------------

A thick-oxide NMOS input pair at a 0.6 V input left no room for the tail, and at ss_cold its sources went negative. The pair is now thin-oxide, shielded by thick-oxide cascodes that a stack fed from IBIAS biases (hand decks of the ota at tt and ss_cold).

Resistor degeneration of the pair gave a VOUT sigma of 40 mV in the ldo_dc mismatch run at tt, because load and tail mismatch act through I/Gm, about 0.4 V. Current division replaced the degeneration: a tenth of each side's current reaches the load and the rest goes to the supply. The sigma fell to 12.8 mV (ldo_dc, tt, 30 samples).

Mirrors with narrow fingers gave 0.73 uA tails where 0.45 uA was meant, through drain-voltage and narrow-width effects. Every mirror is now built from 1 um unit fingers.

LDO start-up
------------

At ff_hot and VRECT 2.4 V the start-up pull-up, whose gate is on VOUT, overcame the IBIAS detector, and the loop gain fell to 0 dB (ldo_ac, ff_hot). The pull-up was lengthened to 100 um (30 nA at most) and the detector doubled to 100 nA.

Some mismatch samples of ldo_dc at ss_cold and VRECT 2.4 V settled on a wrong operating point. With the pass well's diode in place, about 1 sample in 30 fell into a second state in which the feedback node sits above the OTA's input range and VOUT stays at 2.38 V (tt) or 1.40 V (ss_cold). Node sets on the pass well and gate in ldo_ac and ldo_dc removed every failure, but the second state still exists. The overshoot pull-up would remove it and is not built yet. A first attempt at it, a 2:1 comparator at 1.25 V, broke the operating point at VRECT 1.45 V because its hv mirror, cascode and pair do not fit in 1.45 V.

Supervisor
----------

The reset detector first powered up released and then stuck in reset (supervisor hand deck, tt). A coupling capacitor from its detector node to VLOGIC, with resized pull-up and pull-down, fixed both. Its rising trip is still 0.83 V against the planned 1.0 V.

Clamp
-----

The first clamp used a voltage-mode gain stage, which left a slow pole at the shunt gate at low current, and clamp_ac showed -160 degrees at 1 mA. A diode-loaded stage lost gain and ran away at 1 mA, and a tail tied to the shunt current gave local positive feedback. The clamp now integrates the error onto the shunt gate, and a 1.5 pF capacitor from VRECT to that gate makes the shunt a diode above the amplifier's zero. The amplifier's tail is 10 nA plus a hundredth of the shunt current. clamp_ac gives 85 to 111 degrees at every corner.

The first clamp_ac read the return ratio at the divider and missed a path around the amplifier. The clamp is a one-port, so the bench now breaks the loop with a series source at VRECT.

Without IBIAS, VREF is zero, the amplifier drives its output up, and the replica tail latched the shunt on until VRECT fell to 0.6 V (clamp_dc hand deck, tt). A device gated from the IBIAS pin now cascodes the replica.

The rhigh divider's own capacitance made the sense node settle in about 10 us, and VRECT stayed 0.2 V high after a step. Each tap now has a capacitor to VRECT in the ratio of the resistors.

A ramp of VRECT coupled through the 1.5 pF into the fine gate and stalled start-up at 0.68 V with 24 uA in the shunt. A node lifted by 0.2 pF to VRECT now shorts the fine gate while no bias is present.

The coarse clamp, with 22 Mohm and a large mirror gate, took 10 to 18 us to respond, overshot to 2.84 V on a 0.3 V/us ramp and then collapsed to 1.7 V. It now uses 3.4 Mohm, a small mirror gate and 0.1 pF of feed-forward.

The hold-down of the start-up node and the disable of the coarse clamp were each overpowered, by the current coupled in a 1 mA step at tt and by the coarse loop at ff_hot. Both are now driven from the IBIAS pin.

The coarse clamp alone holds VRECT at 2.33 to 2.42 V at tt, but at about 2.95 V at ss_cold and about 1.8 V at ff_hot, where it also draws 18.6 mA at 2.0 V. It is still open.

Sign-off device list
--------------------

The sign-off tool stops with "has no .subckt ddnwpsub" on any schematic that uses the kit's n-well diode, because its list of kit devices lacks it. The cells therefore write each isolated n-well's diode as the kit's isolbox with its p-well terminal tied to its n-well. That leaves exactly the ddnwpsub of the same width and length: the two gave the same current, 8.147 pA at 1.5 V and 85 C, in a hand deck.
