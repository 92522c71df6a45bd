jamrect datasheet
=================

jamrect converts 868 MHz power from a 50 ohm antenna into a regulated 1.2 V for the buffer capacitor of a sensor microcontroller. You connect the antenna through an external shunt capacitor and coil, and the bond wire to RFIN. The rectifier is two 2-stage Dickson sections of diode-connected thin-oxide PMOS, each with its well and gate on its cathode. Three thick-oxide switches place them in series (4 stages) for low input power or in parallel (2 stages) for high input power. The rectifier output, VRECT, feeds a split reservoir of two 30 pF halves, a shunt clamp, the LDO and the comparators. The LDO regulates VOUT, and a supervisor feeds the controller's own rail, VLOGIC, from VOUT.

The rectifier core is drawn, and the benches simulate its extracted netlist with every other block as its schematic (transistors with estimated wire loads); each table below says which its figures come from. No Verilog-A model exists yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Use
   * - RFIN
     - in
     - RF
     - pad after the bond wire
   * - VOUT
     - out
     - 1.2 V
     - regulated output into a buffer capacitor of 20 pF to 1 nF, 0 to 250 uA
   * - VRECT
     - inout
     - 1.3 to 2.5 V
     - rectifier output, for test
   * - VSS
     - ground
     -
     -
   * - VREF
     - in
     - 0.6 V
     - system reference through its 10 kohm output resistance
   * - IBIAS
     - in
     -
     - 100 nA into the pin, from the system
   * - CLK, RST_N, EN
     - in
     - VOUT
     - 1 MHz clock, system reset (low resets), enable
   * - FORCE, FORCE_PAR
     - in
     - VOUT
     - while FORCE is high no frame runs, the halves are held apart and FORCE_PAR selects 2 stages
   * - TRIM[1:0]
     - in
     - VOUT
     - target offset: 00 0 mV, 01 +25 mV, 10 -50 mV, 11 -25 mV
   * - STAGES
     - out
     - VOUT
     - 1 while 4 stages are selected

Operation
---------

At power-up every node is at 0 V and the system's VREF and IBIAS are absent. The rectifier runs in 2 stages while the logic is in reset or IBIAS is absent, both halves are held apart, and the LDO's pass device is fully on, so VOUT follows VRECT. One shunt clamp, which needs no bias, holds VRECT at its start level of about 1.15 V while IBIAS is absent, so VOUT cannot pass it. Once VOUT passes 1.0 V you bring up VREF, IBIAS and then RST_N. VREF releases the LDO's gate, and about 1 us after IBIAS arrives the clamp moves to its operating level, about 1.45 V in 2 stages and 1.50 V in 4 stages. The halves then join VRECT, and the first frame starts when the guard reports both halves ready. The same path restarts the macro after a brown-out, because losing IBIAS returns the rectifier to 2 stages.

The halves start that first join empty, and the join takes VOUT below the band. At -12 dBm into 2 uA and tt, VRECT falls from 1.48 V to about 1.0 V and VOUT to 0.85 V, and the first frame keeps about 32 us after power-up. After a cold start, main_typ and vout_sens are therefore failing, although the whole bench, which starts with the halves charged, meets them. A cold start at -10 dBm into 10 uA is failing too: at tt and ff_hot its first join takes VOUT below the band. At ss_cold, 4 stages keep VRECT under the join level after a cold start, so the halves never join and no frame runs. At -12 dBm VOUT still regulates, but at -10 dBm into 10 uA it stays below the band. A cold start at -15 dBm into 2 uA is failing: VOUT stays under 1.0 V, so the bias never comes.

Between frames a bias-free sag latch sets 2 stages when VRECT falls while in 4 stages. It never acts under FORCE, and it is cleared at the start of every frame and by an abort. The configuration follows, in this order of priority, the start-up rule, the sag latch, the controller and FORCE.

A frame lasts 64 clock cycles. In cycles 0 and 1 the rectifier runs in series with half B held, and in cycles 2 and 3 in parallel with half A held. At edge 4 the comparator compares the two halves, and at edge 5 the controller keeps the configuration whose half is higher and rejoins the halves. If VRECT falls 0.1 V below the held half during a trial, the guard aborts the trial at once, and the other configuration is kept.

EN low stops the frames, joins the halves and opens the LDO's divider. It does not cut VOUT off from VRECT: at the clamp's levels the pass device still conducts. FORCE high stops the frames and holds the halves apart, so that you can measure one configuration.

Controller timing
-----------------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Configuration
     - Half A
     - Half B
     - Guard
     - Strobe
   * - join, until ready
     - kept
     - joined
     - joined
     - on
     - off
   * - 0 and 1
     - 4 stages
     - joined
     - held
     - on
     - off
   * - 2 and 3
     - 2 stages
     - held
     - joined
     - on
     - off
   * - 4
     - 2 stages
     - held
     - joined
     - on
     - on
   * - 5 to 63
     - the winner
     - joined
     - joined
     - off
     - off

A change of EN, FORCE or ready takes effect at the third rising clock edge after it.

Characteristics
---------------

These figures come from transistors, with the rectifier core as its extracted layout and every other block as its schematic, at the corners tt, ss_cold and ff_hot unless named. They come from the sign-off run that CI made on commit 4c9d549, whose circuits are those of this datasheet, except the -12 dBm cold start at ss_cold and ff_hot, which comes from make start-low-corners on commit 24cdccd, whose guard switched its bias with its enable. The VOUT rows over the join and the frame come from the whole bench, which starts with the halves charged; after a cold start see Operation. The README holds the full table of rows from that run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - Value
   * - VOUT over the join and the frame
     - -10 dBm, 10 uA, tt, halves charged at the start
     - 1.196 to 1.228 V
   * - VOUT over the join and the frame
     - -12 dBm, 2 uA, every corner, halves charged at the start
     - 1.191 to 1.233 V
   * - VOUT over the join and the frame
     - -10 and 0 dBm, 2 and 10 uA, every corner, halves charged at the start
     - 1.127 to 1.233 V: 4 of 12 points leave the band, at 0 dBm at tt and ss_cold (see signoff/pending)
   * - VOUT 1 us after the first frame's keep
     - -12 dBm, 2 uA, cold start, tt
     - 1.049 V (first keep at 32.3 us; the first join takes VOUT to 0.85 V)
   * - VOUT passes 1.0 V
     - -12 dBm, 2 uA, cold start
     - 3.6 us at tt, 4.0 us at ss_cold, 2.7 us at ff_hot
   * - kept configuration
     - -12 dBm, 2 uA
     - 4 stages at tt and ff_hot, 2 stages at ss_cold
   * - kept configuration
     - 0 dBm, 120 uA, started in 4 stages
     - 4 stages at every corner, and VOUT falls to 0.37 to 0.51 V after the join
   * - efficiency at the most power in regulation
     - -6 dBm, VOUT held at 1.18 V, tt
     - 29.1 % in 2 stages (61.9 uA), 16.1 % in 4 stages (34.3 uA)
   * - cold start to within 5 %
     - -10 dBm, 20 pF, 10 uA
     - 5.08 us at tt; at ss_cold and ff_hot VOUT is still at 1.091 and 1.133 V after 6 us
   * - LDO phase margin
     - 0 to 250 uA, 20 pF to 1 nF, VRECT 1.45 to 2.4 V
     - 55.2 to 89.5 degrees
   * - LDO output under mismatch
     - 10 uA, VRECT 1.45 to 2.4 V, 30 samples, tt, code 00
     - 1.156 to 1.227 V
   * - trim
     - tt
     - code 00, 4.4 mV from 1.2 V before and after trim
   * - clamp phase margin
     - 10 uA to 1 mA, 5 to 65 pF
     - 58.5 to 150.4 degrees
   * - peak VRECT
     - +3 dBm, cold start, no load
     - 1.474 V at tt, 1.428 V at ss_cold, 1.455 V at ff_hot
   * - peak VOUT
     - 0 and +3 dBm, cold start
     - 1.298 V at tt and 0 dBm, 1.152 to 1.202 V at the other points
   * - control overhead
     - VRECT 1.3 and 1.4 V, tt
     - 3.70 and 3.78 uA, of which the logic 1.46 uA
   * - comparator
     - 50 mV at 1.3 and 2.5 V, 30 mismatch samples, tt
     - every decision right
   * - guard abort threshold
     -
     - 77 to 115 mV
   * - guard start
     - enable stepped at VRECT 1.45 V
     - ready 393 to 439 ns after it; an abort, with a half 0.15 V high, 478 to 930 ns after it
   * - rejoin of a half 0.1 V low
     -
     - 0.61 to 1.87 us
   * - section diode reverse current
     - 1.2 V
     - 0.007 to 65 nA
   * - drawn core
     - extracted, tt, -6 dBm into 24 kohm and 80 pF
     - 1.491 V; 31822 um2; 673 fF of wiring and well junctions (the well and wiring figure from the sign-off run of commit 46b535b, same core)
   * - logic timing
     - routed, slow and fast Liberty, 5 % derate
     - setup slack 19.2 ns, hold slack 0.115 ns, no route or design-rule violation

The Verilog-A model does not exist yet, so the efficiency over Pav and the model rows have no figure.

Plots
-----

.. figure:: img/whole_m12_tt.png

   VRECT, VOUT and the switches' gate net at -12 dBm and 2 uA, tt. The controller holds 2 stages under FORCE from 2.3 us, the halves join at 5.3 us, the frame tries 4 stages from 11.3 us and 2 stages from 13.3 us, and keeps 2 stages. Made by scripts/plot.py from the whole bench's table of the sign-off run of commit 46b535b (extracted core), whose LDO and clamp were earlier circuits.

.. figure:: img/whole_m10_tt.png

   The same at -10 dBm and 10 uA, tt, which joins in 4 stages at 2.3 us and keeps 2 stages. Made by scripts/plot.py from the same sign-off run (extracted core), an earlier circuit.
