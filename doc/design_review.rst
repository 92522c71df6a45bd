Design review
=============

The plan was reviewed against the specification before any design work. Each failing case below was worked by hand through the plan, and the plan was changed to fix it. No limit of the specification was eased. The last column names the row, bench or run that covers the case, or says that it is not built yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A diode-connected PMOS with its well on the anode conducts from the p+ drain into the well in reverse (about 100 uA at 0.85 V for 40 um), so 2 stages top out near 0.9 V and the -6 dBm efficiency falls to about 17.5 %.
     - blocking
     - Gate and well go to the cathode, which is the source by potential in reverse. The source junction then sees only the forward drop.
     - section.irev_na (project row); eff_m6
   * - A losing trial drains the live half by 13 uA x 2 us / 30 pF = 0.87 V, and at the first frame VOUT falls to about 0.4 V. At 0 dBm and heavy load the droop is volts.
     - blocking
     - A guard comparator, on only during trials, aborts a trial when the live side falls 0.1 V below the held half. The held half is rejoined and the other configuration is kept.
     - whole.droop_mv (project row); whole.vout in vout_reg, main_typ and vout_sens
   * - A cold start at -10 dBm charges 80 pF on VRECT from a 4-stage source of about 24 uA and takes 10 us at typical and 19 us at ss -40 C.
     - blocking
     - The halves stay apart until the reset is released and then join through a limited current. The first frame waits until both halves are ready.
     - startup
   * - A 1 uA five-transistor OTA on the pass gate leaves 3 to 12 degrees of phase margin into 20 pF. Plain Miller compensation needs 0.5 to 1 nF.
     - blocking
     - The input pair is degenerated to about 1 uS with a gain of 100, and a 40 pF Miller capacitor with a nulling resistor is used. The divider sets a least pass current of 1 uA.
     - ldo_pm
   * - The clamp's 0.1 uA gain stage puts the gate pole at 370 kHz against a 30 MHz crossover at 2 mA, about 1 degree of margin.
     - blocking
     - The gain stage is biased from a replica of the shunt current, with a floor of 50 nA or less.
     - clamp_pm at 5, 35 and 65 pF
   * - At 0 dBm and 250 uA, 2 stages give only 189 uA at 1.45 V. A 4-stage trial collapses VOUT, and the logic and level shifters lose state, which an ideal logic supply in simulation hides.
     - blocking
     - The pick point moves to 120 uA. The controller and shifters run on a VLOGIC rail with a 20 pF hold capacitor and a reset below 1.0 V. FORCE pins let a bench settle a chosen configuration.
     - pick_high; whole.vlogic_min (project row)
   * - The system powers VREF and IBIAS from VOUT, so at a cold start the OTA holds the pass device off and nothing starts.
     - major
     - A start-up pull-down holds the pass gate low while VOUT is under 1.0 V. A coarse clamp needs no bias. The bench's system model switches VREF, IBIAS and the reset on only once VOUT passes 1.0 V.
     - startup
   * - At a cold start at 0 dBm VRECT rises at 3.7 V/us and VOUT peaks near 1.5 V (near 2 V at +3 dBm). EN rising after 1 us low gives 1.375 V.
     - major
     - A VOUT detector at 1.25 V arms a pull-up of the pass gate.
     - overshoot (project row on the start-up bench at 0 and +3 dBm); the pull-up itself is not built yet, and EN rising is not benched yet
   * - In 2 stages at a 2.4 V clamp the thin-oxide diodes see 1.2 V plus a drop of 0.3 to 0.9 V, above their 1.5 V rating.
     - major
     - The clamp threshold is 2.0 V in parallel and 2.4 V in series, which also settles light-load ties toward 4 stages. The reservoir switches' gates and wells go to the highest of VRECT and both halves.
     - clamp.vdiode_max (project row)
   * - A losing trial at the most-power load starves the LDO, so the running circuit would not deliver the efficiency of the held configuration.
     - major
     - The guard bounds the droop to about 0.1 V. Efficiency is defined for each held configuration, as the model gives it, and the datasheet states the efficiency with frames running.
     - whole-circuit run at the eff_m6 load (not built yet)
   * - VRECT settles with a time constant of about 12 us, so a 6 us run started from a guessed state reports the guess. An efficiency bisection costs hundreds of CPU-minutes.
     - major
     - The whole bench settles with the halves apart and restarts from the settled VRECT. Efficiency comes from one slow load ramp per configuration with the halves apart.
     - whole (its post script fails a run whose VRECT moves by over 20 mV in the last 0.5 us before release); eff
   * - The CPU budget of 210 CPU-min left out settling, the rect_core configuration and the fault reruns.
     - major
     - Restated at about 390 CPU-min, about 50 min on 8 cores, with the step size and the saved nodes as the first levers.
     - CPU time of each bench in the README
   * - Matching both configurations at points 10 dB apart contradicts equation (1) of the seed paper, which separates them by 4 to 6 dB.
     - major
     - The network is matched near 1.6 kohm, and the budget, pick points and span are restated from the Dickson source model.
     - eff_span, eff_gain, pick_high

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At 0 dBm the load steps from 2 to 120 uA just after a frame that kept 4 stages. VRECT and then VOUT collapse long before the next frame, and the rest state keeps 4 stages.
     - major
     - A detector, armed after start-up, that changes 4 stages to 2 as soon as VRECT sags, without waiting for a frame.
     - not built yet (listed in signoff/pending)
   * - Within a 2 us trial the slow LDO loop lets VOUT follow VRECT, so a 0.1 V droop of VRECT takes VOUT under 1.14 V.
     - major
     - The Miller current returns through a common-gate stage so that the pass gate can track VRECT. whole.vout is the least and the greatest value over the frame.
     - whole.vout (least and greatest over the frame); ldo_tran
   * - Joining the empty halves after reset pulls VRECT down at ss -40 C, where the source has only 0.7 uA to spare, and the macro resets again and again.
     - major
     - The first join draws current only while VRECT is above about 1.35 V, apart from the fast rejoin after an abort.
     - not built yet (listed in signoff/pending)
   * - The start-up budget leaves out VLOGIC's 20 pF and the 40 pF Miller capacitor, which VOUT also charges, so 5 us is out of reach.
     - major
     - The Miller and VLOGIC capacitors stay off VOUT until it is in regulation. Starting in 2 stages and changing to 4 near 0.8 V cuts the time further.
     - startup (not met: see the design notes on the cold start)
   * - At +3 dBm VRECT reaches 3.0 V at every power-up, because only the coarse clamp works before VREF and IBIAS exist.
     - major
     - A clamp that holds VRECT under 2.5 V without bias, and a clamp bench that starts from 0 V with VREF and IBIAS absent until VOUT passes 1.0 V.
     - not built yet (listed in signoff/pending)
   * - Both pick runs start in the configuration that they expect, so a controller that never switches passes pick_low and pick_high.
     - major
     - The pick runs start in the opposite configuration (2 stages at -12 dBm, 4 at 0 dBm), with the halves at a workable VRECT.
     - pick_low, pick_high (the whole bench starts each pick run in the other configuration)

Review of the first landed circuit
----------------------------------

The first landed circuit was reviewed as netlists, with short decks of single blocks at tt, ss_cold and ff_hot and whole-circuit runs at points that the sign-off run does not use. The review corrected its own repair directions in R21 to R25, and the fixes below follow those corrections. The status column gives the state after the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 17 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A cold start at -10 dBm and 10 uA took 9.4 us at tt and never finished at ss_cold, because VOUT also charged VLOGIC's 20 pF and the LDO's compensation, and MA had only half of VRECT as gate drive.
     - blocking
     - The rectifier runs in 2 stages while the logic is in reset or IBIAS is absent. A VLOGIC limiter was built and taken out again, because the whole circuit then found no operating point at tt, so VLOGIC and the compensation capacitor still load VOUT while starting.
     - startup at every corner
     - open: 5.83 us at tt, 5.60 us at ss_cold, 2.86 us at ff_hot (startup); xcc_cold_start pending
   * - R2
     - In a frame at ss_cold the halves never rejoined VRECT, so the strobe compared stale halves.
     - blocking
     - Each switch gate sinks a 100 nA IBIAS copy gated by its hold. The join detector serves the first join only.
     - rejoin (reservoir bench) at every corner; whole at ss_cold
     - met: rejoin 0.60 to 1.87 us at every corner; the first join from empty halves is open (first_join)
   * - R3
     - At 0 dBm and 120 uA 4 stages could not carry the load, VOUT and the bias collapsed, and the rest state kept 4 stages.
     - blocking
     - A bias-free sag latch sets 2 stages on a fall of VRECT, under the priority order of R21.
     - pick_high at every corner, started in 4 stages
     - open: VOUT falls to 0.52 to 0.84 V at every corner and no frame keeps a configuration
   * - R4
     - VRECT overshot the clamp at +3 dBm: 2.70 V at tt, 2.91 V at ss_cold, 2.59 V at ff_hot.
     - major
     - The fine gate is held low whenever IBIAS is absent. Three bias-free clamps met the row but broke the frame or the clamp's operating point and are not in the circuit (design notes, Clamp).
     - clamp at every corner
     - open: 2.98 to 3.26 V (clamp, bias_free_clamp)
   * - R5
     - In 2 stages at high power a diode saw 2.18 V against its 1.5 V rating.
     - major
     - Superseded by R22.
     - diode_peak
     - open: 2.06 to 2.37 V
   * - R6
     - Thin-oxide devices saw more than 1.5 V.
     - major
     - Every IBIAS mirror of the LDO, the OTA and the bias split is thick oxide.
     - thin_oxide_max (clamp deck, every sg13_lv device's terminal pairs)
     - open: 2.06 to 3.35 V
   * - R7
     - The control overhead was 5.5 to 5.9 uA at VRECT 2.4 V, and the bench measured only at 1.8 V.
     - major
     - The weak switch-gate pull-ups are off once a half is near VRECT. The overhead bench measures at 1.45, 1.8 and 2.4 V.
     - overhead
     - open: 9.00 uA at 2.4 V, the fine clamp's series level; a 2.48 V level was tried (design notes, Clamp)
   * - R8
     - The buffer lost 244 uA at ff_hot with RF absent and control disabled.
     - major
     - The overshoot pull-up is gone, the LDO's pull-ups sit in the pass well, and the fine clamp gate is held low without IBIAS. 937 nA remain, 500 nA of them the bench's estimate of the logic.
     - leak (stretch) at ff_hot
     - open: 937 nA
   * - R9
     - The whole bench drove the halves from an ideal copy of VRECT through ideal switches until release.
     - major
     - The halves start from initial conditions and join through their own switches. join_step_mv is printed.
     - whole
     - done
   * - R10
     - The whole bench stopped 1.6 us after the decision, so a kept configuration that could not carry the load passed.
     - major
     - whole prints VRECT extrapolated to the next frame with its 12 us time constant.
     - vrect_next (project row)
     - met: 1.91 V at worst (ss_cold, -10 dBm, 10 uA)
   * - R11
     - signoff's device list lacks ddnwpsub, and no pending row said so.
     - major
     - A 'tool:' row, with the equivalence of the isolbox stand-in and ddnwpsub kept as a test.
     - ddnwpsub (pending, tool:); tests/test_ddnwpsub.py
     - done
   * - R12
     - The project's tests passed when vlogic_min took the maximum, vout_peak the minimum, or the VOUT window started at 0.
     - moderate
     - Cases with a VLOGIC dip, a start-up overshoot and a VOUT excursion before the join.
     - tests/test_post.py
     - done
   * - R13
     - Figures that could be measured were not printed when a run missed.
     - moderate
     - post_whole and post_startup print every figure before they fail.
     - tests/test_post.py
     - done for whole and startup; the clamp deck starts from 0 V and prints every figure through its measures
   * - R14
     - .spiceinit named the kit's path, and the corner script fell back to a path.
     - minor
     - .spiceinit uses $PDK_ROOT, and the corner script stops when it is unset.
     - CI in a clean clone
     - done
   * - R15
     - The flow's slew, capacitance and fanout violators were not counted.
     - minor
     - The flow prints each count, held to zero.
     - flow_slew, flow_capacitance, flow_fanout
     - done
   * - R16
     - The README's table came from an older commit.
     - minor
     - scripts/readme_table.py writes the results and CPU tables from a sign-off run (make readme).
     - README
     - done
   * - R17
     - CI took 75 minutes on 8 cores.
     - major
     - Whole runs that stop 1 us after the frame's keep (12.5 us after the join at the latest) or once VOUT has fallen, eff of two 2 us runs in place of two 16 us ramps, start-up runs of 6 us, KLU for the cold-start decks.
     - CI wall time
     - open: 118 minutes on 8 cores in a clean clone (commit 4c9d549, README's CPU table), after 53.6 minutes on commit 786d125 on another machine; see the design notes, CI time
   * - R18
     - The overshoot pull-up and the slow main loop formed a limit cycle.
     - blocking
     - The pull-up is gone. A sense copy of the pass device biases the gate stage, and a start-up limiter acts apart from the loop.
     - ldo_step_band, ldo_ripple at every corner
     - open: ripple 0.35 mV at tt and ff_hot, band missed by 6 to 17 mV, no operating point at ss_cold
   * - R19
     - After VOUT fell below 1.0 V under load the macro could stay down.
     - blocking
     - 2 stages without IBIAS or in reset restart the rectifier from any brown-out state.
     - brownout_recover at every corner
     - open: see brownout_recover in signoff/pending
   * - R20
     - VRECT drooped 280 to 552 mV in a losing trial at tt.
     - major
     - The guard aborts near 0.1 V; the join at the frame's start still pulls VRECT down.
     - droop at every corner
     - open: 231 to 582 mV
   * - R21
     - A sag latch that sets on level breaks pick_low and the efficiency figures.
     - blocking
     - The latch sets on a fall, never under FORCE, and clears at each frame and on an abort. The priority order is written in cells/jamrect.sp.
     - pick_low, eff_m6, sag_clear, sag_clear_sens
     - open: sag_clear_sens met; the latch set at ff_hot, -10 dBm, 10 uA (sag_clear)
   * - R22
     - Forcing 4 stages under clamp current and the sag latch drive each other at 0 dBm and 120 uA.
     - blocking
     - No rule forces 4 stages under clamp current. A 2-stage level near 1.5 V was built and pulled VRECT down in the parallel trial and at a kept 2-stage configuration, so it is not in the circuit (design notes, Clamp).
     - diode_peak at +3 dBm and 0 dBm with 120 uA
     - open (bias_free_clamp)
   * - R23
     - Without the overshoot pull-up nothing met the overshoot row.
     - blocking
     - A start-up limiter trips near 1.2 V, armed at power-up and when EN rises, disarmed about 3 us after IBIAS arrives. The loop does not yet take over cleanly.
     - overshoot, ldo_start_peak
     - open
   * - R24
     - The CPU limit could not be met with runs of the length that the frame needs.
     - major
     - Shorter runs as in R17; the block rows (rejoin, ldo_step, ldo_start) run on short block benches.
     - CI wall time
     - open: 118 minutes on 8 cores in a clean clone (commit 4c9d549, README's CPU table), after 53.6 minutes on commit 786d125 on another machine; see the design notes, CI time
   * - R25
     - The drawn core could not pass LVS or extraction with its well stand-ins.
     - blocking
     - The core's schematic holds only kit devices. The project's extracted netlist adds each drawn well's junction capacitance, and a 'tool:' row names what the kit's deck lacks.
     - rect_core configuration (drc, lvs, pex, core_m6); well_junctions (pending, tool:)
     - done
   * - R26
     - The eff bench read 11.6 % and 10.6 % from transients.
     - blocking for eff_m6
     - A source holds VOUT at 1.18 V, so the pass device is fully on and the current settles within 1 us.
     - eff_m6, eff_settled
     - done

Review of the corner landings
-----------------------------

The landed corners were reviewed as netlists and with block and whole-circuit runs at points that the sign-off run does not use, at tt, ss_cold and ff_hot. A second reviewer then worked cases through the repair directions, and R35 to R38 corrected them. Numbering continues from the review above. The status column gives the state after the sign-off run named in the README; rows that the next piece of work takes up (ties, the frame on request, the whole bench's starting grid) say so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 17 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R27
     - A cold start at 0 dBm lifted VOUT, and VLOGIC with it, to 2.55 V, with VRECT at 3.33 V, because IBIAS switched the coarse clamp off before the fine clamp's integrator could hold anything.
     - blocking
     - One shunt clamp that needs no bias and is never switched off, with its reference made from VRECT alone; nobias_h and parallel_h select its start level (1.14 to 1.17 V over the corners at 10 uA, clamp_dc), its 2-stage level (1.41 to 1.45 V) and its 4-stage level, 50 mV higher. The LDO's start-up limiter and overshoot pull-up are gone, and the start level bounds VOUT while the pass device is fully on.
     - clamp, overshoot and vlogic_peak at 0 and +3 dBm, thin_oxide_max, every corner
     - met at every corner: clamp 1.43 to 1.47 V, vlogic_peak at most 1.16 V; overshoot met at ss_cold and ff_hot (at most 1.19 V) and at tt, +3 dBm (1.188 V), open at tt, 0 dBm (1.294 V, signoff/pending)
   * - R28
     - At 0 dBm VOUT left the band in every frame, and the LDO followed any move of VRECT faster than about 5 mV/us.
     - blocking
     - The clamp's levels now differ by 50 mV between the configurations. The LDO's large-signal current comes from class-AB boost pairs with dead zones and a floor on the pass gate; ties and the frame on request are the next piece of work.
     - vout_reg, pick_low, pick_high; ldo_step with VRECT steps
     - open: taken up by the next piece of work (signoff/pending)
   * - R29
     - The sag latch acts after VOUT has collapsed, and sets where it must not.
     - blocking
     - Not changed here: the fall rule and the frame on request are the next piece of work.
     - pick_high, sag_clear, vout_reg
     - open: taken up by the next piece of work
   * - R30
     - The overhead read 9.0 uA at VRECT 2.4 V, where the fine clamp conducted by design.
     - major
     - The overhead bench holds VRECT at 1.3 and 1.4 V, under the clamp's onset, and the row clamp_onset holds the clamp's current at 1.30 V under 100 nA at every corner.
     - overhead (tt), clamp_onset (every corner)
     - met: overhead 3.62 and 3.67 uA at 1.3 and 1.4 V (tt); clamp_onset 25 to 67 nA
   * - R31
     - The whole bench's starting state was a table of guesses, and a failed operating point became a cold start that the post script judged.
     - major
     - In part: VRECT now starts under the clamp's lowest level, and the whole and brown-out decks set gmin to 1e-15, with which every whole run's operating point converges at tt, ss_cold and ff_hot (whole, 10 ns runs). The grid of starting states and the post script's check of the preset are the next piece of work.
     - whole
     - open: taken up by the next piece of work
   * - R32
     - The cold start at -10 dBm took 5.83 us at tt and 5.60 us at ss_cold, because VOUT also charged VLOGIC's 20 pF and the LDO's 20 pF compensation capacitor.
     - blocking
     - VLOGIC joins once IBIAS is present, through a limited current. The compensation capacitor is 8 pF, no longer 20, which keeps 55 degrees of phase margin; with xc held at ground while starting, that 8 pF and the 0.5 pF from the pass gate still load VOUT, against the review's 5 pF.
     - startup at every corner
     - open: startup 5.44 us at tt, under the band at ss_cold and ff_hot (signoff/pending); xcc_cold_start pending
   * - R33
     - A cold start that overshot and never settled printed no peak.
     - moderate
     - The cold-start deck prints the peaks of VOUT, VRECT and VLOGIC whether or not VOUT settles, and runs at 0 and +3 dBm at every corner.
     - overshoot, vlogic_peak, clamp, diode_peak, thin_oxide_max
     - done: every run prints its peaks (clamp deck)
   * - R34
     - The efficiency bench failed at ss_cold in 4 stages.
     - major
     - Not changed here; the model's agreement row, which needs the bench at every corner, comes with the model.
     - eff, agree
     - open
   * - R35
     - A 1.60 V level in 2 stages overstresses the section diodes at ss_cold.
     - major
     - The 2-stage level is 1.41 V at ss_cold and 1.44 V at tt and ff_hot (clamp_dc), the 4-stage level 50 mV above it.
     - diode_peak at +3 dBm, every corner
     - met: diode_peak at most 1.443 V (ss_cold, +3 dBm)
   * - R36
     - A deficit under about 10 uA in 4 stages is never caught between frames.
     - major
     - The frame on request is the next piece of work.
     - load steps in 4 stages
     - open: taken up by the next piece of work
   * - R37
     - Leaving the start level as IBIAS arrives overshoots, or a slow enough move breaks the 5 us start.
     - major
     - The start level is 1.14 to 1.17 V; the move starts about 1 us after nobias_h falls and runs at about 0.2 V/us at 0 dBm, tt. The gate stage sources 1.2 to 1.3 uA at 60 mV over the target and sinks 0.05 uA at 60 mV under it (DC sweep, tt), short of the 2 uA: stronger boosts formed a relaxation oscillation (design notes). A floor on the pass gate halves the gate's climb at the handover.
     - overshoot at 0 and +3 dBm, startup, ldo_start_peak
     - open: overshoot at tt, 0 dBm, and ldo_start_peak (signoff/pending)
   * - R38
     - The reconfiguration step is larger than the tie and sits at the guard's threshold.
     - moderate
     - Ties and the guard's blanking are the next piece of work; ldo_step moves VRECT by 0.1 V within 0.1 us both ways.
     - pick rows, guard_abort, ldo_step
     - open: taken up by the next piece of work
   * - R39
     - The datasheet said that no layout exists.
     - minor
     - The datasheet now says that the core is drawn and that its benches simulate the extracted netlist.
     - datasheet
     - done

Findings on the landed circuit
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 15 15

   * - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Before the bias, the LDO's gate floor and boost tails drew 11 uA beside the pass current at VRECT 1.0 V, more than the rectifier gives at -12 dBm.
     - blocking
     - Floor and tails open while starting; the floor stops the pull-down boost in dropout.
     - sens_cold (start_low)
     - open: misses at tt through the first join
   * - The README and datasheet gave whole-bench figures from charged starts as if from cold starts, EN as cutting VOUT off, and figures of earlier circuits.
     - moderate
     - Each figure now says how it was started, or which circuit and run it comes from.
     - README, datasheet
     - done
   * - The documents called cold starts at -15 and -10 dBm not run, and said only that no frame kept by 45 us at ss_cold.
     - moderate
     - Both are failing; at ss_cold the halves never join.
     - README, datasheet, signoff/pending
     - done
   * - The guard took 2 to over 6 us to answer after its enable, longer than a trial, so a frame that starts it could not abort.
     - major
     - Bias and reference stay on; switches keep the sense devices off the halves while disabled.
     - guard_start, guard_ready_start, guard_quiet (guard)
     - done
