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

In the whole circuit the 2-stage levels of that clamp, the coarse clamp and the 1.5 V fine level, acted in the frame's parallel trial, whose VRECT starts at the 4-stage level. VRECT fell from 2.24 to 1.52 V within 0.6 us and VOUT to 1.075 V (whole, tt, -10 dBm, 10 uA). This is the fall of main_typ to 1.073 V in the sign-off run of commit 40a0500. At 0 dBm and 2 uA the series configuration kept after that trial lifted VRECT from 1.7 to 2.38 V within 1 us, and VOUT rose to 1.60 V, because the LDO's pass gate lags a fast rise of VRECT (same deck, tt, 0 dBm, 2 uA).

A second attempt took the clamp's select from parallel_h and not guard_en_h, so that the 2-stage levels acted only outside the join and the trials. The trials then stayed at the series level, but where the frame kept 2 stages the 1.5 V level pulled VRECT from 2.40 to 1.56 V within 0.5 us, and VOUT fell to 1.107 V (whole, tt, -10 dBm, 2 uA).

A third attempt restored the fine clamp's 2.0 V parallel level and turned the bias-free coarse clamp on only in the 2-stage rest, while the logic is in reset or IBIAS is absent, through a NOR of resetting_h and nobias_h. The clamp deck at +3 dBm then gave 1.774 V at tt and 1.883 V at ss_cold, within the clamp row (clamp, extracted core). clamp_ac, though, found a second operating point at ff_hot, at 10 uA and 1 mA, with VRECT at 8.8 to 18.2 V. There the fine clamp's no-bias pull-up outruns its IBIAS sink and shorts the fine gate, and with the coarse clamp held off nothing bounds VRECT. A DC sweep of the shunted current from 0 to 1 mA stays on the regulated branch (2.485 V at 1 mA), but node sets on every clamp node from the end of that sweep did not keep the operating point there. The landed coarse clamp, whose stack conducts at any VRECT well above its level, removes that second solution. These three attempts are therefore not in the circuit, and the clamp row stays open with its landed figures.

An attempt on the overhead row raised the fine clamp's series level from 2.4 to 2.48 V, with a divider of 43, 4 and 15 rhigh units. The overhead bench holds VRECT at 2.4 V in series, exactly at the old level, so the shunt conducted there by design and the bench counted 2.76 uA of it. With the higher level, and the bias-free coarse clamp of the first attempt above in place of the landed one, the overhead bench gave 3.649 to 4.566 uA over its three levels, within the 5 uA row (overhead, tt, schematic). With the landed coarse clamp and the higher level, clamp_ac found its operating points at 1.963 and 2.485 V with 85.6 to 110.7 degrees at ff_hot. In the whole circuit, though, VRECT at -10 dBm and 2 uA rose from 2.4 to 2.85 V through the level, and VOUT with it to 1.351 V (whole, tt, -10 dBm, 2 uA, extracted core). The fine clamp's integrator starts from its gate at 0 V below its level and, at its 10 nA floor, moves that gate by about 5 mV/us, so it does not catch VRECT rising from below. At 2.4 V the bench starts VRECT at the level, where the operating point already holds the integrator in balance, and so does not show that slowness. The level is back at 2.4 V, and the overhead row stays open.

Sign-off device list
--------------------

The sign-off tool stops with "has no .subckt ddnwpsub" on any schematic that uses the kit's n-well diode, because its list of kit devices lacks it. The cells therefore write each isolated n-well's diode as the kit's isolbox with its p-well terminal tied to its n-well. That leaves exactly the ddnwpsub of the same width and length: the two gave the same current, 8.147 pA at 1.5 V and 85 C, in a hand deck.
Benches
-------

The first whole run at tt, -10 dBm and 10 uA started with VOUT at -1.35 V and VLOGIC at -0.76 V, and the system never came up. The operating point had settled on the state in which VOUT is unpowered, and the ideal 10 uA load then pulled VOUT below ground, which took VLOGIC, the shifters and the LDO's off input with it. The load and the logic's estimated supply current now taper to zero below about 0.2 V, as a circuit's do, and node sets lead the operating point to the regulating state.

A first hand run with VOUT forced to 1.2 V by an initial condition climbed to 1.36 V in 2 us, because the LDO's slow loop started far from its own operating point. The node sets replace those initial conditions.

The whole deck cost about 6 CPU-minutes a simulated microsecond (hand runs of 0.3 to 2 us at tt). ngspice cuts trtol to 1 whenever XSPICE devices are present, which halved the step, and a relative tolerance of 1e-4 halved it again. With xtrtol=7 and a relative tolerance of 1e-3 in the RF decks the local truncation error allows about 11 steps an RF cycle, and the cost is about 75 CPU-seconds a microsecond. A larger maximum step then changes nothing. See the next notes for why these decks must use the trapezoidal method at that tolerance.

At ss_cold the cold-start decks cost four times as much a step as at tt: 26.6 minutes for the 6 us startup run and 24.7 minutes for the 3 us clamp run of the sign-off run on commit ee277bb. With ngspice's accounting on, a 1 us copy of the startup run made the same 37,000 Newton iterations at both corners, but Sparse 1.3 spent 173 s factoring at ss_cold against 6 s at tt. KLU factors the same matrices in a fraction of that, and the waveforms of the two solvers agree to 0.03 mV over 0.5 us at ss_cold and exactly at tt. With KLU the startup run at ss_cold and -10 dBm took 13 minutes in place of 26.6, and a 1 us copy of the whole run at tt took 56.8 s in place of 62.6 s with VOUT within 1 uV. In the sign-off run of commit 40a0500, though, KLU reported singular matrices at floating shifter nodes (xdown_decision.inb, xdown_ready.inb) in the operating points of the whole runs, and two ff_hot runs found no operating point at all. Those runs also held the circuit changes described under Changes taken back, so the cause was not separated at the time.

The cause was separated later on the circuit of commit ee277bb. With KLU, the whole deck's operating point failed at all four 4-stage points at ff_hot, where Newton's iterations ended in NaN, and at tt with 120 uA. At ss_cold KLU reached it only by source stepping. A 1 us copy of the whole run at ss_cold took 60 s with KLU against 74 s with Sparse 1.3. The whole deck therefore stays on Sparse 1.3. The cold-start decks (startup, clamp and brownout) found their operating points with KLU at every corner, and the startup and clamp decks now select it. The brown-out deck did too on the circuit of commit ee277bb, but once it started the sag latch clear and the core on its steps, its operating point at tt failed with KLU ("Transient op failed, timestep too small", brownout, tt), so it stays on Sparse 1.3. With the clamp and frame changes of the next sections, the clamp run at ss_cold took 268 s and the startup run at ss_cold 389 s (clamp and startup, ss_cold), with the clamp figures equal to those of the Sparse 1.3 run to the fourth digit.

The whole runs could not end at a fixed time. At the slowest points the keep falls 10 to 11 us after the join, and at the fastest about 7 us after it, so one fixed end either cut the frame or paid for several microseconds after it. The deck now stops 1 us after the keep. A bench node charges once the guard has been on and then ramps while it is off, and ngspice's stop condition on it ends the transient. The latest end is 12.5 us after the join. The post script accepts a run that ends early only when the ramp has passed its level, and it prints frame_kept and keep_us, the time from the join to the keep. ngspice's linearize interpolates onto the whole span up to the set end and writes zeros after a stop, so the deck writes its raw time points.

At 0 dBm and 120 uA the frame never kept a configuration at tt: VOUT fell to 0.10 to 0.81 V after the join, the system and its bias went off, and the run went on to its latest end, 17.75 us, at 26 CPU-minutes (whole, tt, 0 dBm, 120 uA). With the stop below it took 6.7 minutes. A run also stops once VOUT has spent 1 us in all below 1.0 V after the join, and the post script prints vout_fell. A run that meets vout_reg never spends that long below 1.14 V. The -15 dBm run of sens_m15 now starts in 4 stages like every point but the pick at -12 dBm, because that run comes last in the sign-off run's queue. FORCE itself was held until 2.35 us, past the edge where the controller leaves reset, and the join came three edges later at 5.3 us. The controller samples FORCE at 0.3 us and passes it through two flops, so FORCE released at 0.35 us is still taken at 2.3 us, and the join follows at 3.3 us. A stop 1.5 us after the keep gave the same pass or miss of every row as a stop 1 us after it, with the tables of these runs cut at 1 us (post_whole on the cut tables).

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

At -12 dBm the runs started in 2 stages ended at 14.55 us, before the decision (whole, tt, -12 dBm, 2 uA, extracted core). The halves started at 1.6 V while VRECT in 2 stages had risen to 2.05 V, so the join pulled VRECT down by 0.27 V and the guard reported ready only 3.5 us after the join. The series trial then ran from 11.3 us, the strobe fell at 15.3 us and the configuration was kept at 16.3 us, so the sign-off figure of 2 stages was the parallel trial still running. These runs now end 11.5 us after the join, and the halves start at 1.9 V, which made the join step -57 mV (same point). The runs started in 4 stages also ended before the keep. At ss_cold, -10 dBm and 10 uA ready came at 7.5 us, the strobe at 11.5 us and the run ended at 11.55 us, so every whole run now ends 11.5 us after the join.

With the latch and the core started in 4 stages, that point held VOUT within 1.155 to 1.243 V, VLOGIC above 1.155 V and VRECT heading for 1.89 V, and the latch never set (whole, ss_cold, -10 dBm, 10 uA, extracted core, against 0.653 V before). With the abort rejoin in place, ff_hot at 0 dBm and 2 uA gave VOUT of 1.140 to 1.260 V against 1.473 V, and a droop of 483 mV against 586 mV, and the latch stayed clear (whole, ff_hot, 0 dBm, 2 uA, extracted core). Both runs ended before the keep. The ss_cold run still had the delayed configuration edges, and the ff_hot run had the original ones.

With the bench's initial state set on the sag latch, the operating point at ss_cold failed and ngspice started the run from 0 V (whole, ss_cold, -10 dBm, 10 uA). In 4 stages the core's inner nodes sit between reverse-biased diodes whose leakage is in the fA range at -40 C. The bench now also starts those nodes on the steps of the starting configuration, and the operating point converges in 4 stages at ss_cold. The brown-out bench starts the same way.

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

At ss_cold, -10 dBm and 10 uA the whole run kept 2 stages and VOUT fell to 0.653 V (whole, extracted core, sign-off run of this landing). The frame was not at fault. The latch has a set solution at DC, and the bench's operating point landed on it, so the rectifier ran in 2 stages from time 0. The parallel clamp level then pulled VRECT from 2.2 V to 0.99 V and both halves with it within 0.25 us, VOUT followed, and the logic never left reset (whole, ss_cold, same point, with the latch and the halves saved). The whole bench now starts the latch clear by an initial condition, as a cold start leaves it through its 37 fF capacitor.

The same run showed that the latch could set outside 4 stages. The crest node kept the peak of an earlier 4-stage run, so the lower VRECT of a parallel trial charged the trip node, and a series configuration kept at the decision was then overridden at once. In a block deck of the latch at tt (VRECT 2.2 V, a series trial to 2.3 V, a parallel trial at 1.5 V, then series kept) the latch set in the parallel trial and held 2 stages after the decision. The crest is now brought down to VRECT whenever 2 stages are selected, through a PMOS whose gate swings to the crest itself, so it is off for any fall in 4 stages. The trip node is emptied in 2 stages, and the set device acts only while the holds are free. The same block deck now leaves the latch clear after the decision at tt and ss_cold. A first version that parked the crest at ground fought the crest diode, which then drew current from VRECT, and a second with its gate on series_h drained the crest during a genuine sag in 4 stages, so neither was kept.

In the same block deck a fast fall of VRECT (0.8 V in 50 ns) lifted nobias_h to 1.37 V for 1.1 us and selected 2 stages. The 400 um pull-up's channel charge leaves through its drain. The IBIAS copy that holds nobias_h low is now four units wide, which costs no current because the pull-up sets it, and the glitch now lasts 0.27 us.

In the run that reached the decision at -12 dBm, the logic still kept 2 stages: at the strobe half A stood at 1.911 V and half B at 1.917 V, although the series trial had raised A by 46 mV against 11 mV for the parallel trial (whole, tt, -12 dBm, 2 uA). Half A was not held when the trial changed. Half B's switch opened within about 0.1 us of edge 2, before A's switch had closed, and the switch from 4 to 2 stages took about 4 pC from VRECT into the stage capacitors. Half A followed VRECT down by 0.12 V before it was held. A first attempt delayed the configuration edges by about 0.2 us behind the holds with weak pick devices on series_h (block deck of the configuration net, tt, ss_cold and ff_hot). In the whole run it did not help, since A's hold itself came about 0.7 us late, and the slow edge left MC and MA on together and doubled the charge moved, so it was taken out. The pick at -12 dBm stays open.

An abort rejoined the held half only at the IBIAS ramp of its switch gate, which takes about 2 us, while the parallel clamp or the load kept taking VRECT down. The abort now also pulls both switch gates down directly in the reservoir, so the held half props VRECT up at once. The rejoin row is unchanged at 1.09 us (reservoir, tt).

The whole bench did not save the latch, so the sign-off runs could not say whether it had ever set. The bench now writes it, and post_whole.py prints sag_set (1 if the latch was set at any time of the run), held at 0 by the project rows sag_clear and sag_clear_sens.

The -12 dBm runs held FORCE until the controller left reset, joined at 5.25 us and, at 11.5 us after the join, ended at 16.75 us. FORCE is now left low. These runs start VRECT, the halves and the core's inner nodes at the levels of 2 stages (VRECT 1.9 V), join at 2.25 us in 4 stages like the others, and end at 13.75 us. The logic then kept 4 stages at tt and at ff_hot, with VOUT within 1.209 to 1.252 V and 1.219 to 1.249 V, and the latch stayed clear (whole, -12 dBm, 2 uA, extracted core, working tree after commit e85234d). Series won here with VRECT still rising from the 2-stage level, so the margin of the pick at -12 dBm is small and was not measured.

That paragraph describes runs without FORCE that are not in the bench: the -12 dBm runs start in 2 stages under FORCE again, released at 0.35 us (see Benches). With the frame's changes back in, the whole runs before this landing's sign-off run (extracted core, working tree) gave the following. At -10 dBm the points at tt and ss_cold kept VOUT within 1.181 to 1.243 V, against 0.653 V at ss_cold, -10 dBm and 10 uA before. At ff_hot, -10 dBm and 10 uA the sag latch set, the rectifier was in 2 stages at the join, and VOUT and VLOGIC fell to 0.960 V. At 0 dBm VOUT rose to 1.26 to 1.30 V at every corner while VRECT climbed by about 0.4 V over the frame. The frame kept 4 stages at -12 dBm and 2 uA at tt and ss_cold and 2 at ff_hot, and at 0 dBm and 120 uA VOUT fell to 0.52 to 0.84 V after the join at every corner, so no frame kept a configuration there. The sag latch's fall rule, the crest park and the abort rejoin are thus the recorded attempts toward pick_high, sag_clear and vlogic, and the runs above their best figures.

LDO under large signals
-----------------------

With 20 pF the first adaptive gate stage rang at about 2.5 MHz, from a start at 1.10 V to a peak of 1.31 V (ldo_step, tt). Above gm/Cc of the common-gate device (about 128 kHz) its source follows VOUT, so the gate integrates VOUT twice, and the outer loop's phase margin did not show it. A 1 pF capacitor from the gate to VOUT damps it.

A 150 nA pull-up overshot to 1.29 V with 1 nF after a load drop (ldo_step, tt). A sense copy of the pass device now adds to the gate stage's current. Uncapped, that copy latched the stage with the pass device fully on at 250 uA and 2.4 V (ldo_ac), so it is capped at 200 nA.

At 250 uA and 1.45 V the LDO once settled with VOUT at 0.36 V, where a weak start-up pull-down balanced the 600 nA pull-up (ldo_ac, tt). The pull-up is now shut while starting, and the pull-down is strong again.

With thick-oxide mirrors in weak inversion, 22 to 28 of the 90 values of the ldo_dc mismatch run at tt lay outside the band, because the replica's offset current exceeded the OTA's reach of about 50 nA. A 150 nA gate stage and larger mirrors give 1.153 to 1.231 V over 30 samples.

With a charged buffer, RF and bias absent and the LDO off, the buffer lost 244 uA at ff_hot (leak). After the overshoot pull-up was removed it lost 9.5 uA, then 2.2 uA and 937 nA as the limiter pull-up, the gate pull-up and xmpo were each given the pass well as their body. Of the 937 nA, 500 nA is the bench's own estimate of the logic's current while disabled.

The start-up limiter with its tail on IBIAS let the cold start peak at 2.3 V, because the IBIAS pin settles in about 0.5 us (ldo_start, tt). Its tail is now biased from VREF. The limiter then tripped near 1.2 V, but the loop did not take over afterwards, and the cold start peaked at 1.43 to 1.73 V at tt, 1.87 to 2.38 V at ss_cold and 1.28 to 1.34 V at ff_hot (ldo_start, schematic). A hand run of the 4 V/us case at tt showed the cause. Once the limiter had pulled the pass gate to VRECT, nothing pulled it down again: vcg was still at 0.4 V of its 0.88 V, and xc had been lifted to 0.46 V through xcc, so the common-gate device was off. VOUT then fell below 1.0 V under its 10 uA load, VREF and IBIAS vanished, and the start-up pull-down restarted the pass device with the limiter unbiased.

A first attempt precharged vcg from VOUT through a PMOS switch while starting. It made no difference (peak 1.38 V, ldo_start hand run, tt, 4 V/us), because the stack discharged vcg to 0.7 V before IBIAS had settled pb. A second attempt added a comparator with its trip 14 mV below VREF that pulled the pass gate down while armed. Its pull-down turned the pass device fully on within nanoseconds, and VOUT rang between 0.9 and 1.6 V (same run).

The start-up path now presets the loop so that the common-gate device conducts when the limiter trips. A weak device gated by su sinks pb while starting, so pb and vcg sit near their biased levels when IBIAS arrives. The hold of xc at ground is driven from a full-swing copy of su, because su alone reached only 0.6 to 0.9 V and a 4 V/us VOUT edge then lifted xc to 0.5 V through xcc. With xc held at ground until IBIAS arrives near 1.0 V, xcc carries about the charge of regulation when VOUT reaches 1.2 V. The limiter trips about 8 mV above VREF on fb, 1.215 V on VOUT. Its pair is thin-oxide, shielded by cascodes on VOUT, because the thick-oxide pair on a 0.6 V gate drew no current at ss_cold. Its tail has 15 kohm of degeneration, because without it the tail drew about 50 uA at ff_hot and the mirror collapsed, which held VOUT at 1.07 V. A 40 fF capacitor to VRECT lifts lim at power-up, when the weak pull-up alone left the limiter tripped at ss_cold. The gate pull-up is 20 um wide. At 30 um it kept the gate with VRECT at ff_hot, but at ss_cold VOUT then stayed under 1.14 V in two of the three cases.

The peak is now 1.255 V at tt, 1.215 V at ss_cold and 1.286 V at ff_hot (ldo_start, schematic, every case). At ff_hot the 4 V/us case still misses. The limiter trips falsely when VREF arrives at VOUT 1.05 V, releases within about 100 ns, and a fast VRECT ramp then lifts su again through csu before the IBIAS pin has settled, so the pull-down restarts the pass device and VOUT overshoots to 1.286 V. A device on VREF that held su low made the ff_hot peak 1.282 V and the tt peak 1.261 V, and a 75 fF capacitor from lim to VRECT, meant to outlast the comparator's turn-on glitch, made it 1.296 V (hand runs, 4 V/us). Both were dropped. The row ldo_start_peak still misses at ff_hot after these attempts. VOUT also settles slowly after the limiter disarms, because the outer loop slews at the OTA's current over xcc (about 5 mV/us): 1.142 V at 7.6 us at ss_cold in the 4 V/us case, and 1.18 to 1.25 V at tt.

The ldo_ac points at 10 uA and VRECT 2.4 V at ss_cold (20 pF and 1 nF) no longer find an operating point with these start-up devices. ngspice falls back to a transient operating point, which ends at 1.38 V and 1.76 V, and those two points print no or a false margin. Node sets at the regulated solution of the earlier circuit, a 1 Tohm or 1 Gohm shunt, no shunt, and reverting each new device alone (the pb preset, the full-swing hold, the wider tail, the thin-oxide pair) did not bring it back. The other ten points give 73.8 to 89.9 degrees at ss_cold, and all twelve give 76.0 to 89.8 degrees at tt and 79.1 to 89.7 degrees at ff_hot (ldo_ac, schematic).

The ldo_ac point at 10 uA and VRECT 2.4 V found no operating point at tt and ss_cold once the limiter was in, although a DC sweep of VRECT reached the regulated state there. A 10 Gohm shunt on every node lets all twelve points converge at every corner, with 74 to 90 degrees of margin.

After the limiter and bias preset changes the same two ldo_ac points at ss_cold (10 uA, VRECT 2.4 V, 20 pF and 1 nF) again found no operating point, and ngspice's transient fallback ended at VOUT 1.76 V with 26 degrees. A DC sweep of VRECT from 1.45 to 2.4 V reaches the regulated state there without trouble, and node sets on every node from its end converge at once. Of those, the one that matters is the IBIAS pin, at 0.68 V at ss_cold: started at 0 V, Newton's first steps leave the mirrors off. Setting the IBIAS pin, the limiter's nodes and the OTA's inner nodes at the levels of that sweep let all 36 points converge with 73.8 to 89.9 degrees (ldo_ac at tt, ss_cold and ff_hot, commit a81199c). That deck went with the start-up changes (see Changes taken back).

The ldo_step runs after the start-up changes give 1.1219 to 1.2583 V with 20 pF and 1.1416 to 1.2655 V with 1 nF at tt, with 0.36 and 0.34 mV of ripple (ldo_step, schematic). With 20 pF they give 1.1267 to 1.2593 V at ss_cold and 1.1218 to 1.2594 V at ff_hot, with 0.29 and 0.36 mV of ripple. The bands are unchanged from before the changes, so the load and VRECT steps still leave the band by 13 to 18 mV low and 6 mV high. The node sets of the limiter's new nodes let the ss_cold deck find its operating point again. The start-up work left no time for the fast path of the loop. With 1 nF the steps give 1.1408 to 1.2743 V at ss_cold and 1.1407 to 1.2684 V at ff_hot, with 0.68 and 0.29 mV of ripple (ldo_step, schematic).

Leakage into VOUT
-----------------

In the whole circuit at ff_hot, 0 dBm and 2 uA, VOUT rose to 1.473 V. A DC run of the LDO alone at ff_hot, with VREF and IBIAS present and VOUT held at 1.30 V and at 1.47 V, shows the LDO drawing 1.50 uA and 1.70 uA from VOUT at VRECT 2.4, 2.7 and 3.0 V (hand deck). The divider takes most of it, and the pass gate rests 40 to 70 mV below VRECT. The LDO therefore does not push current into VOUT at ff_hot, and the rise comes from another path or from the start-up overshoot of the old limiter, which the 2 uA load and the divider drain at only about 0.1 V/us. The whole bench was not run.

The mismatch run after the start-up changes gives 1.167 to 1.234 V over 30 samples, with a sigma of 17.4 mV (ldo_dc, tt, 30 samples, schematic).

The leak bench at ff_hot still finds no operating point ("Transient op failed, timestep too small", leak, ff_hot) after the start-up changes. It was not mended.

Changes taken back
------------------

The start-up limiter and bias preset of the LDO, the bias-free coarse clamp with the 1.5 V fine level, the sag latch and abort changes of the frame, and the whole bench without FORCE were each checked on their own block decks or single whole runs, and merged in commit 40a0500. Its sign-off run (CI in a clean clone, 61 minutes on 8 cores) showed the whole circuit worse than before. main_typ, met before, fell to 1.073 V at tt, -10 dBm and 10 uA. The whole-circuit cold start at tt ended with VOUT at 0.967 V at -10 dBm and 0.913 V at 0 dBm, so the startup and overshoot rows gave no value. Two whole runs at ff_hot found no operating point. The same run met the locked clamp row at every corner (1.65 to 1.88 V) and ldo_ripple at every corner, and kept 4 stages at -12 dBm at tt. No time was left to find which change, or which pair of them, broke the start, so the cells and benches are back at those of commit ee277bb, and the notes above from the LDO's bias preset, the bias-free clamp, the sag latch's fall rule, the abort rejoin and the -12 dBm runs without FORCE describe attempts that are not in the landed circuit. They are kept as recorded attempts toward the rows that stay open.

Each branch of changes was then run alone on ee277bb in the whole-circuit cold start at tt and -10 dBm (startup, extracted core). With the LDO's start-up changes alone VOUT ended at 0.979 V, so they are what breaks the cold start. With the clamp changes alone VOUT settled at 5.63 us and peaked at 1.272 V, and with the frame changes alone it settled at 5.83 us and peaked at 1.295 V, against 5.71 us for ee277bb in its sign-off run. Neither of these two was run at the other corners on its own.


The frame's changes are now in the circuit again: the sag latch that sees only a fall within 4 stages and never sets under FORCE, the faster no-bias release, the abort that pulls both switch gates down, and the whole and brown-out benches that start the latch clear and the core's inner nodes on the steps of the starting configuration. The -12 dBm whole runs still start in 2 stages under FORCE, as the pick rows ask. The clamp deck of the clamp changes is in too: it starts from 0 V, probes the extracted core's node names and prints the largest thin-oxide voltage, but the clamp cell is the one of commit ee277bb, since each of the three clamp attempts above broke the frame or the clamp's operating point. The LDO's start-up limiter and bias preset stay out.

One clamp from power-up
-----------------------

The clamp is now one shunt device with a reference made within the cell from VRECT alone: the level is where a thick-oxide device on a tap of a rhigh divider sinks the current of a thin-oxide device on a lower tap, a difference of thresholds that moves far less over the corners than either threshold. nobias_h and parallel_h only select one of three taps, the start level while IBIAS is absent, about 1.45 V in 2 stages and 50 mV higher in 4 stages. The integrator, the coarse stack and the IBIAS disable of the earlier clamps are gone. The notes below are the failures met while building it (clamp_dc, clamp_ac and hand runs of the cell at tt).

The 13 nA tail alone took the charge that xc_ff puts on the shunt gate at the move to the operating level off at about 50 mV/us, so the move stalled. A boost tail, on while the start level holds and for a few microseconds after it, now carries that charge; more than about 0.35 uA of it at 1.15 V cost the start level its phase margin, so it is degenerated by a 1.5 Mohm rhigh.

On a slow start-up ramp the feed-forward capacitor lifted the shunt gate while VRECT was still below 1 V, where the mirrors onto the gate have no headroom, and the ramp stalled there with the shunt on. Half the thin device's current now also comes straight from the shunt gate while the boost is on, and the boost's gate follows the ramp through its own 0.22 pF. A larger feed-forward capacitor stalled the slow ramp again, so it stays at 0.25 pF.

The move from the start level begins when nobias_h falls and stg, which held the start device on, decays through 12 Mohm and 0.1 pF, about 1 us later. In the whole circuit's cold start the move runs at about 0.2 V/us between 1.5 and 2.75 us at 0 dBm (clamp deck, tt, extracted core).

LDO after the review of the corner landings
-------------------------------------------

The start-up limiter, its timer and arming and the overshoot pull-up are gone. The start-up pull-down holds the pass gate at ground until VREF arrives, and while it does the clamp's start level bounds VOUT. Class-AB boost pairs on the gate stage, each with a dead zone set by a width ratio, give the large-signal current, and the notes below follow the handover from the start level.

With only the boost pairs, the LDO's own cold start peaked at 1.294 V with the clamp's move at 0.08 V/us and 1.370 V at 0.3 V/us (ldo_start, tt, schematic, before the changes below). Once VOUT passed its target the pass gate had to climb about 0.55 V from about 0.2 V, and the pull-up boost began only 40 to 60 mV above the target, because its output node ub rests at ground and its excess current of some tens of nA takes about 0.4 us to charge ub's 26 fF to a threshold. In a whole cold start at +3 dBm with an intermediate version, VOUT passed 1.34 V, the pull-up boost turned the pass device fully off, and VOUT fell under 1.0 V. The system then took VREF and IBIAS away, and the loop, now comparing fb with 0 V, kept the pass device off, while an IBIAS copy that also released the start-up pull-down held it released as the IBIAS pin decayed. VOUT ended at 0.59 V at 6 us (hand copy of the clamp deck with the LDO's nodes saved, tt, extracted core). The IBIAS copy is gone: VREF alone releases the pull-down, which comes back when VREF goes.

A first attempt made both boosts strong enough for the rule of 2 uA at 60 mV from the target: in a DC sweep of the gate stage with the gate held (tt, VRECT 1.25 V) the pull-up gave 2.1 uA at +46 mV and the pull-down 1.8 uA at -64 mV. The LDO's cold start then cycled between 1.04 and 1.45 V with a period of about 1 us (ldo_start hand runs, tt). Each boost came in 0.1 to 0.2 us after VOUT crossed its dead zone and stayed on as long after, with the pass device's gain and 20 pF between them, a relaxation loop. A 1.5 pF capacitor across the divider's top, and the 3 pF gate capacitor moved from the pass well to VOUT as a Miller capacitor, did not stop it, and the boosts are back near their first strength.

A second attempt tracked dropout while VRECT is under the operating level: a third pair compared fb with 19/39 of VRECT and pulled the gate up whenever VOUT came within about 2.6 % of VRECT, so that the gate would wait where the pass device just carries the load. Its first version shared ub with the pull-up boost, and above 1.23 V its copy of the fb side took the pull-up boost's current away. With its own output it gave peaks of 1.28 and 1.35 V (ldo_start, tt), no better: at full dropout its error is only about 9 mV on fb, the IBIAS pin and pb were still settling in the microsecond before the move, and the pull-down boost, with VOUT 70 mV low, outpulled it. It was taken out.

A third attempt is in the circuit: a floor on the gate. A copy of the pass device, always saturated, compares the current that the gate allows with a sink of about 1 uA from IBIAS, and its excess pulls the replica node pd, so that the pull-up holds the gate where the pass device could carry about 800 uA. The gate then climbs about 0.25 V at the handover in place of 0.55 V. With a copy of 1/400 the floor sat at about 400 uA and held VOUT at 1.08 V at a 250 uA load (ldo_ac, tt); the copy is now 1/800. The LDO's cold start peaks at 1.253, 1.313, 1.254 and 1.215 V in its four cases (ldo_start, tt, schematic): the 0.3 V/us move still misses. In the whole circuit VOUT peaks at 1.197 V at +3 dBm and 1.294 V at 0 dBm, where the clamp moves at about 0.2 V/us (clamp deck, tt, extracted core). Closer floors (500 nA) and a pull-up pair without a dead zone moved the 0.12 V/us case from 1.267 to 1.253 V only, and a 50 to 200 fF capacitor from VOUT to ub, meant to charge ub before the target, raised every peak.

In that whole cold start at +3 dBm with the 20 pF compensation capacitor, VOUT then cycled between 1.03 and 1.19 V for as long as the run lasted. Each rise of VOUT of about 0.5 V/us pushed 10 uA through xcc into xc, the common-gate device's source, which rose to 0.55 to 0.69 V and cut that device off, so the gate stage had only the pull-down boost and the replica pull-up. xcc is now 8 pF. The cycle is gone (VOUT 1.124 to 1.197 V after 2 us, clamp deck, tt), the cold start at -10 dBm reaches the band at 5.43 us in place of 5.74 us (startup, tt, extracted core), and ldo_ac gives 55.3 to 103.3 degrees over the three corners. At 4 pF the margin fell to 36.6 degrees with 1 nF and no load, and 6 pF gave 49.7 degrees at tt. A thin-oxide clamp on xc and an NMOS on xc driven by the pull-down boost were tried against the same cut-off: the first broke ldo_ac's operating point at 2.4 V, the second made the EN case below worse, and neither is in.

The 3 pF capacitor from the pass gate to its well, meant to make the gate follow VRECT steps, doubled the charge of the gate's climb and did not help: with it a 0.1 V rise of VRECT in 0.1 us lifted VOUT to 1.271 V, without it to 1.269 V (ldo_step, tt, 20 pF). It is gone. The gate follows about three quarters of such a step through the pass device's own capacitance, and the pull-up boost's onset lets VOUT pass the band by 9 mV; ldo_step_band stays open.

When EN rises with VRECT at 1.5 V and the bias present, VOUT comes up within 1 us but then wanders between 1.0 and 1.21 V for the rest of the 16 us case (ldo_start, tt): the same rise of VOUT lifts xc through xcc, and the sinks take it back down at about 20 mV/us. The row ldo_start_peak takes only the peak of that case, 1.215 V. It is open.

ldo_ac's operating point at no load and 2.4 V failed every stepping method once the floor was in and settled on a false point with VOUT near 2 V; with gmin at 1e-15 all 36 points converge.

The gate stage now sources 1.23 to 1.33 uA at 60 mV above the target and 1.76 to 1.94 uA at 70 mV, and sinks 0.05 uA at 60 mV below it and 0.41 to 0.47 uA at 100 mV below (DC sweep of the gate current with the gate held 0.45 V under VRECT, VRECT 1.25 and 1.5 V, tt). The 2 uA of the rule are met neither way.

After the VREF-only release, a brown-out under 10 uA at -10 dBm still ended with VOUT at 0.858 V: VOUT and VRECT fell together while the RF was absent, so the start-up pull-up xmpu, which needs VRECT a threshold above VOUT, stayed off, and the loop, comparing fb with a VREF at 0 V, held the pass device off while VRECT rose to 1.5 V (brownout, tt, extracted core). A 40 um long PMOS now lifts su by about 0.1 uA whenever VREF's 1 uA through xmvr is absent.

With the charged buffer, RF and bias absent and control disabled, the LDO draws 245 uA from the buffer at ff_hot (leak, ff_hot, stretch row). While VREF is absent the start-up pull-down turns the pass device fully on, so the buffer feeds VRECT backwards, and the clamp's start level, 1.16 V at ff_hot, takes that current. The earlier clamps had no level under 2 V, and this path drew 0.94 uA. The disable cannot reach the pass device here, because ldo_off comes from VLOGIC, which is not joined while IBIAS is absent. Blocking the reverse path needs a detector of VOUT above VRECT that the start-up pull-down obeys; it is not built.

Whole bench with the new clamp and LDO
--------------------------------------

Every whole run's operating point failed every stepping method at tt, and ngspice started the transients from 0 V, so main_typ read 0.916 V (whole, tt, -10 dBm, 10 uA). With gmin at 1e-15 the operating points converge at all 21 points at tt, ss_cold and ff_hot (whole, 10 ns runs), and the whole and brown-out decks now set it.

Those runs then lost VRECT at time 0: from 1.5 V to 0.58 V within 0.25 us (whole, tt, -10 dBm, 10 uA). The bench pinned VRECT by .ic at 1.5 V, just above the new clamp's 4-stage level of 1.497 V, so the operating point drove the clamp's shunt gate, an integrator, to its top, and the shunt took VRECT down as soon as the .ic let go. VRECT now starts at 1.40 V in 4 stages and 1.35 V in 2, under the clamp's lowest levels (1.458 and 1.408 V at ss_cold, clamp_dc).

Started under its level, the clamp's integrator rests with its gate at ground, and with IBIAS present its only tail is 13 nA, which moves the shunt gate by about 16 mV/us. At 0 dBm in 4 stages VRECT then rose from 1.40 to 2.00 V in 0.5 us and came back toward 1.5 V only over the following 10 us (whole, tt, 0 dBm, 10 uA, first microsecond saved). At the end of those runs VRECT is still falling toward the level after the keep, and its slope, taken over VRECT's 12 us time constant, gives -0.07 and 0.01 V for vrect_next. A shunt gate preset at 0.45 V cut the rise to 1.66 V, but the shunt carries 0.57 uA at that gate at tt and 17 uA at ff_hot, so no fixed preset serves every corner. Output mirrors of 2 and 4 times onto the shunt gate, with the direct path scaled alike, cut clamp_pm to 50 and 38.5 degrees at ff_hot and lost the start level at ff_hot in clamp_dc, and a boost tail switched by the thick side's current (xm_bgo from pd) came in only after 0.7 us. None is in. The whole bench's starting state belongs to the next piece of work, and a clamp that is fast in both directions with IBIAS present is open with it.

LDO current at a low-power cold start
-------------------------------------

With the bias absent and the pass gate held at ground, the LDO drew 13.8 uA at VRECT 1.0 V into a 2 uA load, of which 2.8 uA reached VOUT (hand DC deck of the LDO, tt). The gate floor's copy had all of VRECT on its gate and drew 4.3 uA, and because its sink is an IBIAS copy, the whole of it went to pd, so the pull-up pushed 2.5 uA into the held gate. The boost tails, on the preset pb, added 1.3 uA. With the bias present and VRECT at 1.0 V the floor fought the pull-down boost, and the LDO drew 7.0 uA. The extracted core gives about 11 uA at 1.0 V in 2 stages at -12 dBm and tt, and about 6 uA at ss_cold.

The floor's copy and both boost tails now open while su holds the gate, and the floor's excess stops the pull-down boost. The LDO then draws 3.1 uA with the bias absent and 4.3 uA in dropout at tt, 2.7 and 3.9 uA at ss_cold, and 3.7 and 4.9 uA at ff_hot (same deck and load). In the cold start at -12 dBm into 2 uA and 20 pF (start_low, extracted core, before xmfz was added to hold fl while starting) VOUT passes 1.0 V at 3.6 us at tt and 4.0 us at ss_cold, against 4.65 and 6.2 us for the circuit before the change. That circuit did not stall in this bench either: with the real core the rectifier's output during the first microseconds carries it past 1.0 V, where a DC source fitted to the core had held it at 0.95 V.

The first frame's keep comes late at this power. At tt the halves join from empty about 26 us in, the join pulls VRECT from 1.48 V to about 1.0 V and VOUT to 0.85 V, and the frame keeps at 32.3 us. VOUT is 1.049 V 1 us later, and 1.041 V for the circuit before the change (start_low to 70 us, tt, hand copies of the run). The row sens_cold therefore misses at tt through the first join, which signoff/pending lists as first_join. At ff_hot the frame keeps at 13.1 us and VOUT ends at 1.189 V, and at ss_cold no frame had kept by 30 us, with VOUT at 1.200 V.

A floor a quarter of that size was tried to cut the dropout current further: a copy of four devices in series, a 250 nA sink and a 16-times output onto pd. It drew 3.5 uA in dropout at ss_cold, but its fl node discharged slowly, so as VREF arrived in a +3 dBm cold start the floor lifted the gate to 0.75 V at VRECT 1.1 V. VOUT fell below 1.0 V, the bias went, and VOUT cycled between 0.6 and 1.1 V for the rest of the run (clamp, tt, +3 dBm, extracted core). At ff_hot and 0 dBm its VOUT peaked at 1.139 V, under the band, so the clamp deck gave no overshoot figure there. It is not in.

The sign-off run of commit a2a155c, which holds this change, found the whole bench's two ss_cold points at 0 dBm at 1.127 and 1.134 V, under the band, where the pending list before it gave 1.145 V or more for every point but three. There, as at tt, VRECT rises to 2.0 V through the clamp's level and the LDO undershoots after it. The same run met the least-VLOGIC row (1.128 to 1.194 V) for the first time, because the ss_cold point at -10 dBm and 10 uA now finds its operating point. It also gave 5.08 us for the cold start at tt, against 5.44 us, and 1.298 V for the 0 dBm peak at tt, against 1.294 V (startup and clamp, extracted core).

`make start-low-corners` on commit 24cdccd, with the hold of fl in: at ff_hot VOUT passes 1.0 V at 2.66 us, the frame keeps at 13.1 us and VOUT is 1.190 V 1 us later (start_low, ff_hot, extracted core). At ss_cold VOUT passes 1.0 V at 4.04 us, but no frame has kept a configuration by the run's end at 45 us, where VOUT is 1.202 V (start_low, ss_cold), so that corner gives no figure of the row.

Guard start-up
--------------

The guard took 2 to over 6 us to answer after its enable. Its bias device, 200 um long, was switched by its gate, whose fall pulled the bias node to -0.41 V, and the 20 nA that it then gave recharged the mirror gates and the reference branch from there. With both halves at VRECT, ready rose 5.4 us after the enable at VRECT 1.6 V and tt, and not within 6 us at 1.3 V at any corner or at 1.6 V at ss_cold (hand decks of the guard alone, enable stepped, VRECT 1.3, 1.6 and 2.5 V, tt, ss_cold and ff_hot). A trial lasts 2 us, so in a frame started with the guard off no abort could come in time, and in the whole bench ready came 3.9 us after the join (whole, tt, -10 dBm, 2 uA, sign-off run of commit b87dfd8). A capacitor of up to 200 fF from the enable onto the bias node still left 1 to 4 us.

The bias and the reference branch now stay on, about 31 nA at VRECT 1.45 V, and a switch under each half's sense devices, open while disabled, keeps them from drawing on the halves. In that form, before the pull-downs below, ready came 0.17 to 0.64 us after the enable with both halves at VRECT, never with one half 0.2 V under it, and the abort output stayed low through the enable (same hand decks). The guard bench gives the same thresholds and response as before: abort at 77 to 115 mV, ready at 85 to 133 mV and an abort in 159 to 240 ns (guard, tt, ss_cold and ff_hot, schematic). The guard bench now also steps the enable at VRECT 1.45 V, and the rows guard_start, guard_ready_start and guard_quiet hold what it gives. With ready within 1 us of the join the controller keeps at the eighth edge after it, so the whole bench's latest end moves from 12.5 to 10.5 us after the join.

The first sign-off run with this guard lost its operating point at ss_cold, 2 uA, -10 and 0 dBm: every stepping method failed, ngspice started the transient from 0 V, the sag latch set and VLOGIC read 0.31 V and 35 uV (whole, partial CI run of commit 9dce95e, stopped). The switched nodes under the sense devices floated while disabled. A pull-down on each, gated by the enable, then cured those points but lost the operating point at tt, 10 uA, -10 and 0 dBm. With node sets on the guard's bias and reference nodes as well, the operating point converges without a fallback at all 21 points of the whole bench, and at the brown-out, startup and eff decks' points (10 ns runs, stopped after the initial solution). The pull-downs slow the start, since each switched node now starts at ground: with them, ready comes 393 to 439 ns after the enable, an abort with half A 0.15 V high 478 to 930 ns after it, and the abort output stays under 0.2 mV with both halves at VRECT (guard, tt, ss_cold and ff_hot, schematic, commit 4c9d549); without them the same bench gave 202 to 352 ns and 374 to 710 ns. The abort at ff_hot is within 70 ns of the 1 us row.

CI time
-------

The sign-off run of commit b87dfd8 took 148 minutes on 8 cores, past CI's 120-minute time-out, of which the whole bench's 19 runs took 810 CPU-minutes (README's CPU table of that run). Each whole run simulated 14.3 to 15.75 us of carrier.

A time point costs what it costs. Hand copies of the whole run at tt, -10 dBm and 10 uA, stopped at 2.75 us and run four side by side, took 27,560 time points at the 100 ps maximum step, 3.7 Newton iterations each and 3.1 ms of matrix load per iteration; a profile of a 0.4 us run (perf) put 45 % of the time in the kit's PSP103 evaluation and 14 % more in the maths library under it. A looser integration changed the answer: a truncation tolerance of 20 with no maximum step took 2.4 times fewer iterations, but VRECT read 1.02 V at 2.75 us against 1.52 V, and a 130 ps maximum step took 19 % fewer iterations with VRECT 22 mV lower. An absolute tolerance of 1e-10, a voltage tolerance of 1e-5 and KLU each saved 5 % or less. The 100 ps step stays.

A run cannot end much sooner. The controller leaves reset at the second edge after the system's reset, joins at the third, starts the frame at the third edge after ready and keeps five edges later, and the run then needs 1 us for VRECT's slope. The guard reported ready 3.9 us after the join, which the guard's fix (Guard start-up) cut to under 1 us, so every kept configuration now comes 8.06 us after the join and a run lasts 11.3 us, 12.3 us for the -12 dBm points started under FORCE. The sign-off run of commit 4c9d549 then took 118 minutes, 589 of its 966 CPU-minutes in the whole bench (README's CPU table), still twice CI's aim of 60 minutes on this machine. The cold start at -12 dBm keeps its first frame at 32.3 us as before, because there the halves join from empty, and its single run took 83 minutes beside the others.
