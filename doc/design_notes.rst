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

Yosys's read_slang rejected the two abort flags, because each had an asynchronous set and an asynchronous reset. Each flag is now a flop clocked by the abort gated with its trial, with D tied high and one asynchronous clear from a registered clear. The first version of that clear was the reset ANDed with the registered clear, and the logic bench, which holds the reset low from time 0, saw no falling edge and left the flags unknown (22 failures). The reset now sets the registered clear, so the flags clear at the first clock edge in reset.

The first flow runs printed every slack as 0.000, because the slack command used returns seconds. The script now reads the slack in ns.

The synthesised controller draws 0.84 uA at tt over a 64 us frame (hand run of its netlist of kit cells), against 0.5 uA in the plan's budget. About 80 % is clock power in its 39 flops, and the platform blocks the kit's clock-gating cells.

The overhead bench with that netlist in place of the d_cosim model stops at about 0.22 us with "timestep too small" in a section well diode, with and without KLU, a node shunt or a 2 ns maximum step. With the d_cosim model and its 0.5 uA estimate the same bench gave 3.68 uA. The row stays open.

Error amplifier
---------------

A thick-oxide NMOS input pair at a 0.6 V input left no room for the tail, and at ss_cold its sources went negative. The pair is now thin-oxide, shielded by thick-oxide cascodes that a stack fed from IBIAS biases (hand decks of the ota at tt and ss_cold).

Resistor degeneration of the pair gave a VOUT sigma of 40 mV in the ldo_dc mismatch run at tt, because load and tail mismatch act through I/Gm, about 0.4 V. Current division replaced the degeneration: a tenth of each side's current reaches the load and the rest goes to the supply. The sigma fell to 12.8 mV (ldo_dc, tt, 30 samples).

Mirrors with narrow fingers gave 0.73 uA tails where 0.45 uA was meant, through drain-voltage and narrow-width effects. Every mirror is now built from 1 um unit fingers.

LDO start-up
------------

At ff_hot and VRECT 2.4 V the start-up pull-up, whose gate is on VOUT, overcame the IBIAS detector, and the loop gain fell to 0 dB (ldo_ac, ff_hot). The pull-up was lengthened to 100 um (30 nA at most) and the detector doubled to 100 nA.

Some mismatch samples of ldo_dc at ss_cold and VRECT 2.4 V settled on a wrong operating point. In tt sample 25 ngspice's fallback ended at VOUT 2.39 V with the feedback node at 1.19 V, above the range of the NMOS input pair, so the pair's current division could not lift the pass gate. The amplifier now has a PMOS input pair, which always turns the pass device off when the feedback is high, and ldo_dc needs no node set at any corner. One tt transient from the old bad state returned to 1.205 V within 50 us. It was not run at the other corners.

LDO loop
--------

With a direct 40 pF Miller capacitor the pass gate followed VOUT, so a 0.1 V fall of VRECT in 0.4 us passed to VOUT and took it to 1.105 V (ldo_tran, tt), and the loop's unity-gain frequency was about 2 kHz. The Miller current now returns through a common-gate device into a low-impedance node (20 pF from VOUT), and the pass gate follows VRECT through the pass device's own gate capacitance. The same fall now moves VOUT by about 10 mV, and ldo_tran gives 1.168 to 1.250 V over the corners.

A fixed 200 nA gate pull-up against a separate 200 nA sink left about 56 mV of systematic offset at the feedback node. A replica branch now sets the pull-up, so only random mismatch gives offset.

The first cascode bias stack was fed from the replica, which needs that same bias, so neither started. The stack now has its own source derived from IBIAS.

During start-up VOUT lifted the common-gate source through the 20 pF, and the sinks would have needed about 100 us to pull it back. A device now holds that node at ground while the start-up pull-down is active.

gmin and source stepping fail while the pass well floats (VRECT near VOUT, both selector devices off), worst at ss_cold near 0 V, and the fallback gave false readings of 2.4 V. ldo_dc takes each value from the end of a DC sweep of VRECT from 0 V, with a 1 Tohm shunt from each node to ground.

With a 100 nA gate pull-up, VOUT reached 1.2608 V after the load drop of ldo_tran at ff_hot. A 150 nA pull-up gives 1.2500 V.

In a hand cold start (2 V through 20 kohm, bias on at 3 us) VOUT peaked at 1.74 V, because after the start-up pull-down releases the gate rises only at the 150 nA pull-up. An overshoot pull-up now compares the feedback with VREF in a PMOS pair whose feedback side is 1.5 times as wide, trips about 25 mV above VREF (1.25 V at VOUT) and pulls the pass gate to VRECT. The peak is now 1.284, 1.289 and 1.293 V at tt, ss_cold and ff_hot, still over 1.26 V. Detecting the overshoot from the OTA's output was too slow (1.65 V), because the compensation ties that node to VOUT. A comparator tail with 28 um2 of gate area did not settle in the first 0.5 us after IBIAS arrived. A trip at 1.23 V fired on the 10 to 2 uA load step of ldo_tran and started a relaxation oscillation between 0.92 and 1.33 V. A pull-up limited to 5 or 20 uA let the peak rise to 1.4 V.

Supervisor
----------

The reset detector first powered up released and then stuck in reset (supervisor hand deck, tt). A coupling capacitor from its detector node to VLOGIC, with resized pull-up and pull-down, fixed both. Its rising trip is still 0.83 V against the planned 1.0 V.

A detector built from one threshold tripped at 0.83, 1.12 and 0.34 V at tt, ss_cold and ff_hot. The reset now releases where three eighths of VLOGIC equal the difference of the gate voltages of a thick-oxide device on a half tap and a thin-oxide device on an eighth tap of a 24 Mohm rhigh divider, a difference that moves by about 25 mV over the corners (DC sweeps). The rising trip is 0.977, 1.043 and 0.963 V at tt, ss_cold and ff_hot (supervisor hand bench, 1.3 V/ms ramps).

A divider of diode-connected devices carried only pA at ss_cold, so its taps lagged by tens of us. A thin-oxide device of minimum length on a quarter tap drew over 200 nA at 1.2 V and tripped at 1.14 V, and mirror gates of 0.5 um by 4 um with a 37 fF start-up capacitor gave a 1.22 V trip at ss_cold. Without the start-up capacitor the supervisor powered up released at ss_cold, so 3.4 fF remains.

At ss_cold the detector's currents are in the fA range, and its falling trip was not reached in a 1 ms fall. At ff_hot it draws 405 nA against the 100 nA budget. Both are open.

Clamp
-----

The first clamp used a voltage-mode gain stage, which left a slow pole at the shunt gate at low current, and clamp_ac showed -160 degrees at 1 mA. A diode-loaded stage lost gain and ran away at 1 mA, and a tail tied to the shunt current gave local positive feedback. The clamp now integrates the error onto the shunt gate, and a 1.5 pF capacitor from VRECT to that gate makes the shunt a diode above the amplifier's zero. The amplifier's tail is 10 nA plus a hundredth of the shunt current. clamp_ac gives 85 to 111 degrees at every corner.

The first clamp_ac read the return ratio at the divider and missed a path around the amplifier. The clamp is a one-port, so the bench now breaks the loop with a series source at VRECT.

Without IBIAS, VREF is zero, the amplifier drives its output up, and the replica tail latched the shunt on until VRECT fell to 0.6 V (clamp_dc hand deck, tt). A device gated from the IBIAS pin now cascodes the replica.

The rhigh divider's own capacitance made the sense node settle in about 10 us, and VRECT stayed 0.2 V high after a step. Each tap now has a capacitor to VRECT in the ratio of the resistors.

A ramp of VRECT coupled through the 1.5 pF into the fine gate and stalled start-up at 0.68 V with 24 uA in the shunt. A node lifted by 0.2 pF to VRECT now shorts the fine gate while no bias is present.

The coarse clamp, with 22 Mohm and a large mirror gate, took 10 to 18 us to respond, overshot to 2.84 V on a 0.3 V/us ramp and then collapsed to 1.7 V. It now uses 3.4 Mohm, a small mirror gate and 0.1 pF of feed-forward.

The hold-down of the start-up node and the disable of the coarse clamp were each overpowered, by the current coupled in a 1 mA step at tt and by the coarse loop at ff_hot. Both are now driven from the IBIAS pin.

The coarse clamp alone holds VRECT at 2.33 to 2.42 V at tt, but at about 2.95 V at ss_cold and about 1.8 V at ff_hot, where it also draws 18.6 mA at 2.0 V.

That stack of four drops at about 1 nA moved by about 0.15 V a drop between the corners, and VRECT peaked at 3.29 V at tt, 3.13 V at ss_cold and 3.00 V at ff_hot in the clamp deck (+3 dBm, cold start). The coarse shunt's gate now sits one sense diode below VRECT, with a 0.49 Mohm rhigh to ground. The trip current is then one threshold over that resistor, about 1 uA, and the resistor's temperature coefficient follows the threshold's, so the level at 1 mA moves only from 1.83 V (ff_hot) to 2.0 V (ss_cold) in DC sweeps of the cell. A 0.38 pF capacitor from VRECT lets the gate follow a fast start-up edge. The coarse clamp needs no bias, because the rectifier is always in 2 stages while IBIAS is absent, and it is switched off in 4 stages by opening the sense path, which leaves 20 to 50 nA. With a 3 mA step into 25 pF the cell alone peaks at 2.12, 2.19 and 2.06 V at tt, ss_cold and ff_hot.

A first version held the coarse gate to ground in 4 stages without opening the sense path, and the cell then drew 11 uA at 1.5 V and 40 uA at 2.4 V in series (DC sweep, tt).

In the clamp deck (+3 dBm, cold start, extracted core) VRECT now peaks at 1.773 V at tt, 1.882 V at ss_cold and 1.653 V at ff_hot, against the specification's 2.5 V. The price is a softer onset in 2 stages: 2.3 uA at 1.2 V and 20 uA at 1.4 V at ff_hot, which the rectifier also loses in a biased parallel configuration below the fine clamp's level.

The fine clamp's parallel level is now 1.5 V (tap at 0.4 of VRECT), so that in 2 stages the diodes see about half of 1.5 V plus their drop. With the coarse clamp beside it, clamp_ac gives 88.3, 83.6 and 87.8 degrees at tt, ss_cold and ff_hot at its worst point (65 pF, 10 uA, schematic). Its operating points show two faults that are still open. At ff_hot and 10 uA in parallel VRECT sits at 1.346 V, because the coarse clamp's soft onset takes the current below the fine level. At ff_hot and 1 mA in series the operating point lands at VRECT 18.19 V, which no check rejects. In the clamp deck the supervisor does not release the reset within 3 us, so the run ends in 2 stages at every corner, and both settings of the controller gave the same figures at tt. The deck now makes one run. Its section diodes see up to 1.527 V at tt, 1.674 V at ss_cold and 1.400 V at ff_hot over the last microsecond (diode_peak, against 1.5 V), because VRECT still sits at the coarse level. Although VREF and IBIAS arrive once VOUT passes 1.0 V, the fine clamp's integrator starts from a gate at 0 V with a 10 nA tail and moves it by about 5 mV/us. In a hand deck of the cell (0.5 mA into 25 pF, bias from 1 us), VRECT stayed at 1.82 V (tt) and 1.93 V (ss_cold) up to 3 us.

Tying the fine gate to the coarse gate while IBIAS is absent, so that the integrator would start from the gate voltage of the present shunt current, was tried in that hand deck. The 1.5 pF of the fine gate's capacitor then adds to the coarse gate's feed-forward, and a start-up edge held VRECT near 1.0 V for more than 2 us at tt and ss_cold. It was reverted.

The largest voltage across any thin-oxide device during the +3 dBm cold start (thin_oxide_max) is 1.540 V at tt and 1.400 V at ff_hot, both on a section diode, and 2.006 V at ss_cold between the well and the gate of the supervisor's switch xmsw, where VOUT overshoots to 1.874 V (clamp deck, extracted core). The deck lists every sg13_lv device of the flattened netlist by its terminal pairs, written by scripts/thin_oxide_pairs.py.

The clamp deck costs about 4.7 CPU-minutes at tt and 17 at ss_cold for its 3 us. Short runs of 0.3 us took 33 s at tt and 122 s at ss_cold with the same Newton work (17106 and 17186 iterations over about 4300 time points). Device evaluation grew only from 27 s to 37 s, but the matrix factorisation grew from 3.1 s to 77.7 s. The slow corner is therefore set by the sparse LU factorisation of the cold circuit, not by Newton iterations in one device.

Sign-off device list
--------------------

The sign-off tool stops with "has no .subckt ddnwpsub" on any schematic that uses the kit's n-well diode, because its list of kit devices lacks it. The cells therefore write each isolated n-well's diode as the kit's isolbox with its p-well terminal tied to its n-well. That leaves exactly the ddnwpsub of the same width and length: the two gave the same current, 8.147 pA at 1.5 V and 85 C, in a hand deck.
Benches
-------

The first whole run at tt, -10 dBm and 10 uA started with VOUT at -1.35 V and VLOGIC at -0.76 V, and the system never came up. The operating point had settled on the state in which VOUT is unpowered, and the ideal 10 uA load then pulled VOUT below ground, which took VLOGIC, the shifters and the LDO's off input with it. The load and the logic's estimated supply current now taper to zero below about 0.2 V, as a circuit's do, and node sets lead the operating point to the regulating state.

A first hand run with VOUT forced to 1.2 V by an initial condition climbed to 1.36 V in 2 us, because the LDO's slow loop started far from its own operating point. The node sets replace those initial conditions.

The whole deck cost about 6 CPU-minutes a simulated microsecond (hand runs of 0.3 to 2 us at tt). ngspice cuts trtol to 1 whenever XSPICE devices are present, which halved the step, and a relative tolerance of 1e-4 halved it again. With xtrtol=7 and a relative tolerance of 1e-3 in the RF decks the local truncation error allows about 11 steps an RF cycle, and the cost is about 75 CPU-seconds a microsecond. A larger maximum step then changes nothing. See the next notes for why these decks must use the trapezoidal method at that tolerance.

Cold start
----------

A cold start at tt, -10 dBm and 10 uA stalled with VRECT at 0.6 to 0.67 V and VOUT at 0.12 V (startup bench, gear integration). Part of that was the damping described below. In the rest state the series switch MA also gets only its source voltage, about half of VRECT, as gate drive, and at ss_cold it still drops 0.1 to 0.4 V during a cold start. A hand deck of the core alone into 20 pF and 100 kohm from 0 V reaches 1.41 V at 3 us at tt and 1.36 V only at 5 us at ss_cold. A gate drive boosted from the RF would fix it and is not built.

Rectifier current at low power
------------------------------

In the whole run at tt, -10 dBm and 10 uA, VRECT fell from 2.0 V at 0.13 V/us and VOUT with it. A hand deck that holds VRECT at 1.5 V gave 1.4 uA at -12 dBm and 6.7 uA at -10 dBm in 4 stages, against 9 and 17 uA in the plan's budget. The circuit was not at fault: gear integration at a relative tolerance of 1e-3 with a 100 ps step damps the 868 MHz network and loses about 60 % of the core's output. With gear at 1e-4 and a 20 ps step the same core gives 16.7 uA at 1.4 V, and the trapezoidal method at 1e-3 and 100 ps stays within 2 % of that at a quarter of the cost. The RF decks now use the trapezoidal method.

Most of the remaining loss at low power was in the coil. With 0.6 pF at RFIN the loaded Q was 17 to 34 against the coil's 35 at -12 dBm, so up to half of the accepted power heated the coil. The on-chip match capacitor is now 0.1 pF and the coil 68 nH, which raises the share of the available power that reaches the core at ss_cold and -12 dBm from 38 % to 67 % (core hand decks).

A thin-oxide series link (an lv PMOS and NMOS with a thick-oxide keeper divider) was tried in place of MA. In the rest state, with both controls low and B's input pumped below ground, it formed a loop around section B with MC and slowed the cold start, so the thick-oxide MA stays. A kit isolbox on B's input stopped ngspice at a cold start, where that node swings to -0.47 V, so a well there must use the section's copy of the well diode.
Efficiency bench
----------------

The eff run of the sign-off run on commit 6fd75cb stopped after its second ramp, because ngspice read the file name eff_$config.txt as the variable config.txt. The name is now built in a variable first.

The ramp itself measured a transient and not what a configuration carries. VOUT started above the band with no load to bring it down, and the 21 uA/us ramp pulled VRECT down faster than it could follow, so the bench read 11.6 % in 4 stages and 10.6 % in 2 stages at -6 dBm and tt. A staircase of fixed current loads, 2 us each, was tried next (eff, tt). VRECT still moved by 0.3 V within a step, because a current load leaves VRECT on the rectifier's own slow time constant, and a stop on the first step out of regulation ended the second configuration's run at once. The bench now holds VOUT at 1.18 V, just below the regulated output, with a source acting as the load. The error amplifier saturates, the pass device is fully on, and VRECT sits a dropout above VOUT, so the load current settles within 1 us. Over the last 0.5 us of each 2 us run it moves by under 0.1 %. The rectifier is close to a current source here (37 uA in 4 stages and 63 uA in 2 stages at VRECT of 1.3 and 1.4 V in a core hand deck, tt), so the power in regulation is near its most at the top of the band.

Whole bench timing
------------------

The first whole runs ended at 18.2 us, before the frame's decision. After the release of FORCE the controller needs three edges to join, the guard then reports ready, and three more edges start the frame, so at tt the series trial started at 15.1 us and the decision fell at 20.1 us. Those runs then ended at 21.7 us.

That bench held both halves at VRECT through ideal switches until release, which no macro node may have. The bench now starts VRECT and both halves from initial conditions at the settled level of the starting configuration, and the halves join through their own switches when the controller leaves reset. FORCE is used only where a run must start in 2 stages, and only until the controller has taken it. A run is 12.35 us, or 15.35 us with FORCE, against 21.7 us before.

A first run of that bench with VOUT also set by an initial condition rose to 1.77 V within 0.2 us (whole, tt, -10 dBm, 10 uA), because the LDO's nodes started far from the state that regulates. The oscillation between the overshoot pull-up and the main loop then kept VOUT between 1.10 and 1.27 V. VOUT and the LDO now start from node sets, and the same run stays within 1.188 to 1.205 V from the join to the end.

Control overhead
----------------

The overhead bench with the controller's kit-cell netlist wired to the macro stopped with "timestep too small" when the reset was released, each time naming a section well diode that held a steady voltage. The same netlist alone, with its own 1.2 V supply, stopped at clock edges with KLU, with a 1e-3 relative tolerance and with the trapezoidal method. Two changes made it run. The netlist generator now adds a wire load to every net (1 fF and 0.5 fF for each pin), and the logic deck uses a charge tolerance of 1e-16 without KLU. The macro and the logic are simulated in two decks, and the overhead is the sum of the macro's current from VRECT over one frame and the logic's. The logic runs its first frame and one idle cycle, and the 58 idle cycles that follow repeat that one, so its frame average takes 13 us of simulation in place of 64.

With wire loads the logic draws about 1.46 uA at tt over a frame (hand run of the logic deck), against 0.84 uA without them and 0.5 uA in the plan's budget.

Drawn core
----------

The first sign-off run of the core bench stopped with "the deck never uses {pav}". The tool's parameter scan reads a value only up to the first space, so pow(10, pav/10) hid pav. The deck now writes pow(10,pav/10).

Magic writes each finger as a device of its own, 116 devices in place of 22. One diode split into 8 fingers had the same DC current as the kit's single ng=8 device with the same summed areas and perimeters, but 22.0 fF in place of 18.4 fF at 0 V. On that netlist the core gave 1.4148 V against the 1.45 V of core_m6 and took 17.7 CPU-minutes (core, tt, -6 dBm). The project's netlist joins the fingers, which is exactly what the kit's wrapper computes for the schematic, and runs in 2 minutes.

With each drawn well's zero-bias junction capacitance added and the input capacitor XCM still at 0.1 pF, the core gave 1.220 V. A sweep of XCM gave 1.493 V at 0, 1.490 V at 15 fF, 1.422 V at about 50 fF and 1.220 V at 100 fF, because the drawn rf wiring and the wells now supply the rest of the match. XCM is now 3 um by 3 um (15 fF), and the core gives 1.491 V. The schematic alone, without wiring and wells, is detuned (0.777 V), so every bench of the macro simulates the extracted netlist.

Listing mn as a cell of the core's configuration without a layout failed core_m6 with "mn has no layout yet". The matching network is now a fixture that the bench includes.

Cold start
----------

A switch from 2 to 4 stages at 0.9 or 1.1 V of VRECT stalled VRECT at 1.10 to 1.14 V at ss_cold, and 4 stages from the start reached only 0.63 V at ss_cold and 1.18 V at tt in 5 us (core hand decks, -10 dBm, 12 uA into 25 pF). MA's only gate drive is a_out. 2 stages from the start reached 1.35 V at 2.0 us (tt) and 2.95 us (ss_cold). The rectifier now runs in 2 stages while the logic is in reset or IBIAS is absent, and the first frame decides.

A supervisor that kept VLOGIC off VOUT until VOUT neared 1.0 V and then filled it through a 3 uA limiter was built first. Its first version tied the switch gate's capacitor to ground and ran the gate pull-ups from the well, which lags VOUT by a diode, so at ss_cold VLOGIC still charged with VOUT. Moving the pull-ups and the capacitor to VOUT fixed that. The limiter and the detector's mirror sat on the switch well, though, which the two well selectors leave floating while VOUT and VLOGIC are equal. With it, the whole circuit found no operating point at tt from any node set tried, and ngspice's fallback started every run from 0 V (whole, tt, four points of the first sign-off run of this landing). The supervisor is back to its earlier switch, and VLOGIC again charges with VOUT at a cold start.

Reservoir and sag latch
-----------------------

An ungated IBIAS sink on each switch gate overrode the metered first join, and VRECT fell to 0.70 V at tt and 0.58 V at ff_hot (reservoir block deck). A device that swamps the copy while the half is far below VRECT reduced this to 0.88 V, and the rest is open. Feeding the join detector through two PMOS gated by the halves left a floating node, and the operating point stopped with "timestep too small", so the feed was reverted.

The first sag latch charged the latch from the 0.2 pF crest capacitor through the fall device and never set. The second put the fall device's well on VRECT, and its junction drained the crest. The latch now charges a small trip node that drives a set device. It sets on a fall of VRECT, clears at the series trial and on an abort, and does not act under FORCE (block deck, tt).

LDO under large signals
-----------------------

With 20 pF the first adaptive gate stage rang at about 2.5 MHz, from a start at 1.10 V to a peak of 1.31 V (ldo_step, tt). Above gm/Cc of the common-gate device (about 128 kHz) its source follows VOUT, so the gate integrates VOUT twice, and the outer loop's phase margin did not show it. A 1 pF capacitor from the gate to VOUT damps it.

A 150 nA pull-up overshot to 1.29 V with 1 nF after a load drop (ldo_step, tt). A sense copy of the pass device now adds to the gate stage's current. Uncapped, that copy latched the stage with the pass device fully on at 250 uA and 2.4 V (ldo_ac), so it is capped at 200 nA.

At 250 uA and 1.45 V the LDO once settled with VOUT at 0.36 V, where a weak start-up pull-down balanced the 600 nA pull-up (ldo_ac, tt). The pull-up is now shut while starting, and the pull-down is strong again.

With thick-oxide mirrors in weak inversion, 22 to 28 of the 90 values of the ldo_dc mismatch run at tt lay outside the band, because the replica's offset current exceeded the OTA's reach of about 50 nA. A 150 nA gate stage and larger mirrors give 1.153 to 1.231 V over 30 samples.

With a charged buffer, RF and bias absent and the LDO off, the buffer lost 244 uA at ff_hot (leak). After the overshoot pull-up was removed it lost 9.5 uA, then 2.2 uA and 937 nA as the limiter pull-up, the gate pull-up and xmpo were each given the pass well as their body. Of the 937 nA, 500 nA is the bench's own estimate of the logic's current while disabled.

The start-up limiter with its tail on IBIAS let the cold start peak at 2.3 V, because the IBIAS pin settles in about 0.5 us (ldo_start, tt). Its tail is now biased from VREF. The limiter then trips near 1.2 V, but the loop does not take over afterwards: xc has followed VOUT up through xcc, the cascode bias vcg needs about 4 us to settle, and VOUT drifts down until the start-up pull-down acts again. The cold start still peaks at 1.43 to 1.73 V, and the start-up and overshoot rows stay open.

The ldo_ac point at 10 uA and VRECT 2.4 V found no operating point at tt and ss_cold once the limiter was in, although a DC sweep of VRECT reached the regulated state there. A 10 Gohm shunt on every node lets all twelve points converge at every corner, with 74 to 90 degrees of margin.
