# stackcap

stackcap is a hard-macro step-down switched-capacitor converter for IHP SG13G2. It turns a 1.08 to 1.32 V rail
into a regulated 0.6 V at up to 200 uA for near-threshold logic, from -20 to 85 C. The power train is a fixed 5:8
recursive switched-capacitor (RSC) chain of 2:1 cells, and every floating switch is an sg13_lv_nmos whose gate is
lifted by its own bootstrap capacitor above the terminal that is lower when it turns on. No gate-source voltage
exceeds the input, so the thin oxide never sees more than 1.32 V.

A StrongARM comparator checks VOUT against a 0.6 V reference on every cycle of a 20 MHz clock, and a SystemVerilog
controller fires the power train by pulse-density modulation (PDM). The power train is split into four identical
segments, and the controller runs as many as the load needs.

```
        VIN ─┬──────────────────────────────────────────────────────────────┐
             │   segment 0..3 (independent RSC, private V1 and V2)          │
             │   ┌─────────┐    ┌─────────┐    ┌─────────┐                  │
             ├──►│ S1 2:1  ├─V1►│ S2 2:1  ├─V2►│ S3 2:1  ├──────────────────┼──► VOUT
             │   │ A and B │    │ A and B │  │ │ A and B │ top at VIN       │   (1 nF, load)
             │   └────▲────┘    └────▲────┘  │ └────▲────┘                  │
             │        │  bootstrap drivers   └ start-up clamp to VSS        │
             │        └──────────────▲ p1 p2 (per segment) ─────┘           │
   CLK ─► clock gate ─► non-overlap generators ◄── phase[3:0], clamp  ┐     │
             │                                                        │     │
   VREF ─►┬─ StrongARM comparator ─► below ──► controller (SV) ◄── EN  │     │
          └ decap                                  └──► READY              │
```

## Results

Each figure below comes from one `signoff sim` run of the named bench on the schematic (no layout exists yet), at the
typical corner (tt, 1.2 V, 27 C) unless stated. The controller's power is OpenSTA's, on its synthesized netlist with
the activity of the same run, and is included wherever the row names it.

RESULTS_TABLE

The rows that are not met yet, and every part of the specification that is not built yet, are listed with their
reasons in [signoff/pending](signoff/pending), which CI prints.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which the project needs and
does not contain. `signoff run signoff/stackcap.toml` runs every bench at the three locked corners (tt; ss_cold at
1.08 V and -20 C; ff_hot at 1.32 V and 85 C), the comparator's 20-sample mismatch run, and holds each figure to its
row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and runs the whole converter at tt, with a plot of VOUT and the phases in build/plots |
| `make test` | the test command: controller build and synthesis, measurement tests, controller benches, then `signoff run` |
| `make converter CORNER=ss_cold` | one bench at one corner (also wake, powerdown, quiescent, comparator, nonoverlap, devices) |

CI runs `.ci/run`, which installs the Python packages the scripts use (NumPy, Matplotlib, pytest), checks that the
tools are present (signoff, ngspice, Icarus Verilog, Yosys, OpenSTA), runs `make test`, prints signoff/pending, the
CPU time of every whole-converter run and the wall time, and fails on SIGNOFF FAIL.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V, the only supply |
| VSS | ground | |
| VOUT | output | regulated 0.6 V, 0 to 200 uA, 1 nF outside |
| VREF | input | 0.6 V reference, sampled by the comparator |
| CLK | input | 20 MHz, VIN levels |
| EN | input | high runs, low is power-down; must be low while VIN ramps |
| READY | output | high once the output is regulated after EN |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks, and `run.py` with `measure.py` for the whole-converter benches |
| rtl/ | the controller and its co-simulation wrapper |
| tb/ | the controller's self-checking testbench and the Icarus reset test |
| flow/ | synthesis of the controller and its power from OpenSTA |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | sizing, design review, design failures, plots |
| tests/ | tests of the measurement code |

## Simulation time

SIMULATION_TIME
