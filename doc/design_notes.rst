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

Error amplifier
---------------

A thick-oxide NMOS input pair at a 0.6 V input left no room for the tail, and at ss_cold its sources went negative. The pair is now thin-oxide, shielded by thick-oxide cascodes that a stack fed from IBIAS biases (hand decks of the ota at tt and ss_cold).

Resistor degeneration of the pair gave a VOUT sigma of 40 mV in the ldo_dc mismatch run at tt, because load and tail mismatch act through I/Gm, about 0.4 V. Current division replaced the degeneration: a tenth of each side's current reaches the load and the rest goes to the supply. The sigma fell to 12.8 mV (ldo_dc, tt, 30 samples).

Mirrors with narrow fingers gave 0.73 uA tails where 0.45 uA was meant, through drain-voltage and narrow-width effects. Every mirror is now built from 1 um unit fingers.

LDO start-up
------------

At ff_hot and VRECT 2.4 V the start-up pull-up, whose gate is on VOUT, overcame the IBIAS detector, and the loop gain fell to 0 dB (ldo_ac, ff_hot). The pull-up was lengthened to 100 um (30 nA at most) and the detector doubled to 100 nA.

Some mismatch samples of ldo_dc at ss_cold and VRECT 2.4 V settled on a wrong operating point. A node set helped but did not cure it, and 4 of 116 values are still outside 1.14 to 1.26 V. The cause is still open.

Supervisor
----------

The reset detector first powered up released and then stuck in reset (supervisor hand deck, tt). A coupling capacitor from its detector node to VLOGIC, with resized pull-up and pull-down, fixed both. Its rising trip is still 0.83 V against the planned 1.0 V.

Clamp
-----

A voltage-mode gain stage left a slow pole at its gate at low current, and clamp_ac showed -160 degrees at 1 mA. A diode-loaded gain stage lost gain, and at 1 mA its operating point ran away to 5 V. Tying the tail to the shunt current gave local positive feedback whose gain nears 1 at high current. The clamp is being redesigned.

Sign-off device list
--------------------

The sign-off tool stops with "has no .subckt ddnwpsub" on any schematic that uses the kit's n-well diode, because its list of kit devices lacks it. The cells therefore write each isolated n-well's diode as the kit's isolbox with its p-well terminal tied to its n-well. That leaves exactly the ddnwpsub of the same width and length: the two gave the same current, 8.147 pA at 1.5 V and 85 C, in a hand deck.
