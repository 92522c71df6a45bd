# jamrect

jamrect is an 868 MHz RF-to-DC harvester macro on IHP SG13G2. It takes power from a 50 ohm antenna through a pi matching network and regulates 1.2 V into the buffer capacitor of a battery-less microcontroller, from an available power of -12 dBm upward. The rectifier is two identical 2-stage Dickson sections that switches place in series (4 stages, low power) or in parallel (2 stages, high power). A small controller tries both configurations at power-up and every 64 cycles of the 1 MHz clock, and keeps the one that delivered more charge.

```
 antenna  C_M   L_M (Q 35)  bond   pad
 50 ohm --+------UUU---------UUU----+--> RFIN --[ section A ]--MA--[ section B ]--+-- VRECT --+-- LDO --> VOUT
          |                         |               MB, MC: series or parallel    |           |            |
         GND                      C_PAD                                   clamp, reservoir     |      supervisor --> VLOGIC
                                                        guard and comparator (half A, half B)  |            |
                                     level shifters <-------------------- controller (1 MHz, VLOGIC) <-----+
```

## Results

No layout and no Verilog-A model exist yet, so every figure below comes from the schematic: transistors with estimated wire loads, and the controller under d_cosim (Verilator) or, for the logic rows, in Icarus and the OpenROAD flow. The table is copied from `spec/table.md` of the sign-off run that `.ci/run` made on commit 6fd75cb (`signoff run signoff/jamrect.toml`, at the corners tt, ss_cold and ff_hot of the locked limits). Worst is the value that decides the row, and Least and Greatest span every corner and point that the row names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| VOUT after trim, Pav -10 to 0 dBm, 2 to 10 uA, logic running | at least 1.14, at most 1.26 |  | V |  |  |  | not measured |
| VOUT at -10 dBm, 10 uA, logic running, typical | at least 1.14, at most 1.26 | 1.2191 | V | tt iload=10u pav=-10 | 1.2018 | 1.2191 | met on the schematic |
| VOUT at -12 dBm into 2 uA | at least 1.14 | 1.1822 | V | ss_cold iload=2u pav=-12 | 1.1822 | 1.2184 | met on the schematic |
| stages that the logic keeps at -12 dBm, 2 uA | at least 4, at most 4 | 2 |  | ss_cold iload=2u pav=-12 | 2 | 4 | missed on the schematic |
| stages that the logic keeps at 0 dBm, 120 uA | at least 2, at most 2 |  |  |  |  |  | not measured |
| cold start at -10 dBm into 20 pF and 10 uA, to within 5% of target | at most 5 |  | us |  |  |  | not measured |
| efficiency at -6 dBm, better configuration, at the most power in regulation | at least 25 |  | % |  |  |  | not measured |
| control overhead: LDO bias, divider, comparator and logic | at most 5 |  | uA |  |  |  | not measured |
| rectifier output at +3 dBm with no load | at most 2.5 | 2.9083 | V | ss_cold pav=3 | 2.0694 | 2.9083 | missed on the schematic |
| LDO loop phase margin, 0 to 250 uA, 20 pF to 1 nF, VRECT 1.45 to 2.4 V | at least 45 | 83.859 | deg | ss_cold cload=1n iload=0 vrect=2.4 | 83.859 | 89.773 | met on the schematic |
| clamp loop phase margin, 10 uA to 1 mA shunted, one half, both halves or neither on VRECT | at least 45 | 85.374 | deg | ff_hot cres=65p ishunt=10u | 85.374 | 110.74 | met on the schematic |
| LDO output with the shipped trim code under mismatch, 10 uA | at least 1.14, at most 1.26 |  | V |  |  |  | not measured |
| comparator decides both signs of a 50 mV difference at 1.3 and 2.5 V under mismatch | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| distance of VOUT from 1.2 V with the code that the trim procedure picks | at most 12.5 |  | mV |  |  |  | not measured |
| longest continuous Pav span with efficiency of 15% or more, model | at least 10 |  | dB |  |  |  | not measured |
| chosen configuration over a fixed 4-stage rectifier at 0 dBm, model | at least 5 |  | points |  |  |  | not measured |
| model against transistors at -6 dBm, each configuration, same corner | at most 3 |  | points |  |  |  | not measured |
| self-checking logic bench failures | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast, 5% derate | at least 0 | 19.203 | ns | tt | 19.203 | 19.203 | met |
| worst hold slack of the routed logic, slow and fast, 5% derate | at least 0 | 0.115 | ns | tt | 0.115 | 0.115 | met |
| violations left by the router | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| VOUT at -15 dBm into 2 uA | at least 1.14 | 0.48224 | V | tt iload=2u pav=-15 | 0.48224 | 1.0592 | missed on the schematic (stretch) |
| drawn from a charged buffer, RF absent, control disabled | at most 500 | 2.4434e+05 | nA | ff_hot | 2.4434e+05 | 2.4434e+05 | missed on the schematic (stretch) |
| level_up output with VLOGIC at 0 V and VRECT at 1.3 and 2.5 V | at most 0.1 | 1.7862e-07 | V | ff_hot | 7.4868e-12 | 1.7862e-07 | met on the schematic |
| reverse current of one section diode at 1.2 V | at most 100 | 64.77 | nA | ff_hot | 0.01301 | 64.77 | met on the schematic |
| fall of VRECT below the held half at which the guard aborts | at least 50, at most 150 | 76.996 | mV | ss_cold | 76.996 | 113 | met on the schematic |
| fall of VRECT during a frame, losing trial included | at most 150 |  | mV |  |  |  | not measured |
| least VLOGIC over a frame | at least 1 |  | V |  |  |  | not measured |
| peak reverse voltage of any section diode at +3 dBm, each configuration | at most 1.5 | 2.1772 | V | ss_cold pav=3 | 1.1129 | 2.1772 | missed on the schematic |
| peak VOUT at a cold start at 0 and +3 dBm | at most 1.26 |  | V |  |  |  | not measured |

Where a row shows no value, at least one of its runs gave none, and `signoff/pending` says what the other runs showed. Rows not yet met, and parts not yet built, are listed there, and `make check` prints the list.

![VOUT and VRECT over the frame at -10 dBm](doc/img/whole_m10_tt.png)

## Use

You need the tools of the machine image: ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. The Python packages (pytest and matplotlib) are installed by `make` into `build/venv`.

    make sim      # the whole circuit at -6 dBm, typical: VOUT, the kept configuration and the efficiency
    make check    # the project's tests, then `signoff run` on every configuration in signoff/

`make check` builds everything from source first: the Python environment, the controller's d_cosim library (Verilator through ngspice's vlnggen) and its netlist of kit cells (Yosys). `.ci/run` runs `make check`. Other targets are `make gmid` (gm/ID tables of the four kit MOS devices at the three corners, in build/gmid), `make logic-bench`, `make reset-test` and `make flow`.

The gm/ID tables come from scripts/gmid.py, which sweeps ngspice itself. pygmid was not tried.

## Sign-off

`signoff` is the project's sign-off tool. It runs the benches at the corners of the locked limits and judges every figure. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The locked limits are `signoff/jamrect.limits.toml` and `signoff/rect_core.limits.toml`. `signoff/jamrect.toml` adds the benches, the cells and the project's own rows.

## Layout of the repository

| Folder | Content |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the controller in SystemVerilog and its d_cosim wrapper |
| benches | ngspice decks, one a bench, and shared fragments in benches/lib |
| scripts | gm/ID tables, corner headers, the benches' post scripts and the logic scripts |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | tests of the project's own measurements and the logic benches |
| doc | design review and design notes |

## CPU time

Wall time of one run of each bench in the sign-off run of CI on this 8-core machine, with eight runs side by side, so that each is close to the CPU time of one core. The RF benches cost about 50 to 110 CPU-seconds a simulated microsecond.

| Bench | Runs in `signoff run` | Time of one run |
|---|---|---|
| whole (21.7 us, d_cosim controller) | 19 | 18 to 40 min |
| startup (10 us from 0 V) | 5 | 9 to 20 min |
| eff (two ramps of 16 us) | 1 | about 40 min |
| clamp (two runs of 4 us at +3 dBm) | 3 | 8 to 13 min |
| overhead (75 us, no RF, controller as kit cells) | 1 | stops at 0.22 us |
| ldo_dc | 90 (30 samples a corner) | about 4 s |
| ldo_ac, clamp_ac | 36 and 18 | 10 to 30 s |
| comp | 30 samples | about 4 s |
| section, guard, shift, leak | 3 to 6 | under 1 min |
| logic, reset | 1 each | under 2 s |
| flow | 1 | about 70 s on two threads |

The whole sign-off run took about 85 minutes of wall time, against the specification's aim of 30 minutes. The whole-circuit runs are most of it.
