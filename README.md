# stackcap

stackcap is a hard-macro step-down switched-capacitor converter for IHP SG13G2. It turns a 1.08 to 1.32 V rail
into a regulated 0.6 V at up to 200 uA for near-threshold logic, from -20 to 85 C. The power train is a fixed 5:8
recursive switched-capacitor (RSC) chain of 2:1 cells, and every floating switch is an sg13_lv_nmos whose gate is
lifted by its own bootstrap capacitor above the terminal that is lower when it turns on. Switches to VIN and VSS are
driven through capacitive dividers to about 0.85 VIN.

A StrongARM comparator checks VOUT against a 0.6 V reference on every cycle of a 20 MHz clock, and a SystemVerilog
controller fires the power train by pulse-density modulation (PDM). The power train is split into four identical
segments with private V1 and V2 rails, each held by a 2 pF capacitor, and the controller runs as many segments as
the load needs. A wake from power-down builds the rails stage by stage: S1 alone, then S1 and S2, both unboosted,
while S3 is held in one phase and a current-limited PMOS precharges VOUT under the comparator's control. S3 starts
once VOUT is above VREF, its first four toggles unboosted, and READY rises after the segment count has settled.

```
        VIN ─┬──────────────────────────────────────────────────────────────┐
             │   segment 0..3 (independent RSC, private V1 and V2)          │
             │   ┌─────────┐    ┌─────────┐    ┌─────────┐                  │
             ├──►│ S1 2:1  ├─V1►│ S2 2:1  ├─V2►│ S3 2:1  ├──────────────────┼──► VOUT
             │   │ A and B │    │ A and B │  │ │ A and B │ top at VIN       │   (1 nF, load)
             │   └────▲────┘    └────▲────┘  │ └────▲────┘                  │
             │        │  bootstrap drivers   └ hold caps on V1, V2          │
             │        └──────────────▲ p1 p2 (per segment) ─────┘           │
   CLK ─► clock gate ─► non-overlap generators ◄── phase[3:0], hold3 ┐      │
             │                                                       │      │
   VREF ─►┬─ StrongARM comparator ─► below ──► controller (SV) ◄── EN │      │
          └ decap        ▲ VOUT                   ├──► READY          │      │
                         └── precharge PMOS ◄─────┘                   │      │
```

The last-stage cell (cell_s3: eight 5 pF units, four switches and their drivers) is drawn in Magic from the kit's
device generators by layout/cell_s3.tcl, and every whole-converter run simulates its extracted netlist. The other
blocks are simulated from their schematics.

![cell_s3 layout](doc/cell_s3_layout.png)

## Results

Each figure below comes from one `signoff sim` run of the named bench on the schematic (no layout exists yet), at the
typical corner (tt, 1.2 V, 27 C) unless stated. The controller's power is OpenSTA's, on its synthesized netlist with
the activity of the same run averaged over the whole run (wake included, so on the high side), and is included
wherever the row names it.

| Figure | Specification | Result | Run (bench, corner) | Source |
|---|---|---|---|---|
| Output mean at 200 uA into 1 nF | 0.6 V within 30 mV | 0.594 V | converter, tt | schematic |
| Efficiency at 200 uA, controller included | at least 60% | 62.1% | converter, tt | schematic, controller from OpenSTA |
| Output ripple at 200 uA into 1 nF | at most 40 mV | 15.7 mV | converter, tt | schematic |
| Share of clocks that fire at 200 uA | at most 0.9 | 0.69, one segment active | converter, tt | schematic |
| Wake-up to within 3% (16-clock mean) | at most 5 us | 1.43 us (READY at 2.93 us) | wake, tt | schematic |
| Power-down input current, unloaded | at most 2 uA at ff_hot | 1.49 uA | powerdown, ff_hot | schematic, controller leakage from the fast Liberty |
| No-load quiescent current | at most 10 uA at tt | 15.2 uA, of which 12.8 uA is the controller | quiescent, tt | schematic, controller from OpenSTA |
| Comparator offset, 20 mismatch samples | at most 12 mV at ss_cold | 7.4 mV worst, 0.4 mV best | comparator, ss_cold, 20 samples | schematic |
| Comparator decision at 1 mV | within 15 ns (own row) | 4.2 to 4.5 ns | comparator, ss_cold, 20 samples | schematic |
| Non-overlap dead time | 1.5 to 4 ns (own rows) | 2.34 to 2.37 ns | nonoverlap, tt | schematic |
| Controller power in regulation | 4 uW budget | 24.2 uW | converter, tt | OpenSTA, typical Liberty |
| Largest off-state overdrive of a power switch | | 0.09 V | converter, tt | schematic |
| Smallest on-state VGS of a floating switch | | 0.99 V | converter, tt | schematic |
| Largest VGS, VGD or VDS of any power-train device | at most VIN | 1.55 V (a bootstrap device) | converter, tt | schematic |
| Lowest n+ diffusion | | -0.36 V | converter, tt | schematic |

The whole-converter runs at ss_cold and ff_hot stop with ngspice's "timestep too small" a few microseconds in, so
the rows that they measure are open at those corners. The stress figures cover every transistor of segment 0's power
train and phase buffers (the four segments are identical and segment 0 is always active). They show two faults that
are still open: a bootstrap capacitor's bottom plate dips below VSS at turn-off, and the wake from a discharged output
overstresses S3's bootstrap devices.

![VOUT, phases and READY at tt](doc/converter_tt.png)

The plot is the converter bench at tt, schematic, with the controller co-simulated: the first 0.5 us are the wake
sequence from the initial conditions (the load pulls VOUT down during precharge), then start-up, full firing and
regulation on one segment from about 2 us.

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

A whole-converter run has about 1,140 transistors and takes about 35 CPU-minutes for 8 us at tt (converter bench),
well over the 15 minutes budgeted for it. A wake run takes about 29 CPU-minutes. ngspice spends almost all of that
in evaluating the PSP transistor models. CI runs the benches in parallel, and .ci/run prints the CPU time of every
whole-converter run and the total wall time.
