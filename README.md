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

Each figure names the run that made it and says whether it comes from the schematic (transistors with estimated wire loads), an extracted layout or the model. No layout and no model exist yet, so every figure below is from the schematic.

RESULTS_TABLE

Rows not yet met, and parts not yet built, are listed in `signoff/pending`, which `make check` prints.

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

CPU_TABLE
