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

The controller has two power domains. Its core sits on a rail of its own behind a thick-oxide header switch, which
is on while EN or the core's clock_on is high. In power-down only the header's gate drive, a two-flop reset
synchroniser and the clamps that hold the core's outputs low stay on VIN (cells/power_gate.sp). The core is held in
reset until the second rising clock edge after the header turns on, which adds one clock to the wake.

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
blocks are simulated from their schematics there. The non-overlap generator and the S3 phase buffer
(phase_buffer_s3) are drawn as well, and the S3 pair bench runs on all three extracted. Their areas, wiring and the
dead time they give are in [doc/sizing.md](doc/sizing.md#drawn-blocks).

![cell_s3 layout](doc/cell_s3_layout.png)

## Results

Every figure below is a transistor simulation through `signoff`, with the blocks from their schematics and cell_s3
from its extracted layout (capacitance only), and the controller co-simulated from its RTL. Where a row includes the
controller, its power comes from the synthesized netlist replayed on the kit's standard-cell transistors over 16
clocks of the same run's own clock, EN and comparator decision (converter and quiescent benches), or from its static
power-down state at ff_hot and 85 C (powerdown bench), in both cases with the core drawing from VIN through its
header. The runs are the CI run of `signoff run` (CI), or the
`signoff sim` runs of the same benches on the same cells (sim), as the last column says. The corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C, slow MOS, worst resistors, best capacitors) and ff_hot (1.32 V, 85 C).

| Figure | Specification | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Output mean at 200 uA into 1 nF | 0.57 to 0.63 V | 0.596 V | 0.599 V | 0.600 V | converter, CI |
| Efficiency at 200 uA, controller included | at least 60% | 65.4% | 68.4% | **59.8%** | converter, CI |
| Output ripple at 200 uA into 1 nF | at most 40 mV | 15.0 mV | 20.8 mV | 20.8 mV | converter, CI |
| Share of clocks that fire (segments active) | at most 0.9 | 0.71 (1) | 0.37 (4) | 0.43 (1) | converter, CI |
| Wake to within 3% (16-clock mean of VOUT) | at most 5 us | 1.33 us | 1.64 us | 1.94 us | wake, CI |
| READY after EN | | 2.93 us | 2.93 us | 3.03 us | wake, CI |
| Largest gate voltage, switches and drivers, over VIN | at most 1.0 | **1.063** | **1.073** | **1.055** | converter, CI |
| The same over a wake from a discharged macro | at most 1.0 | **1.088** | **1.089** | **1.078** | wake, CI |
| Largest VDS over VIN (own row) | at most 50 mV | 11 mV | 36 mV | 6 mV | converter, CI |
| The same over a wake (own row) | at most 50 mV | 34 mV | 38 mV | **97 mV** | wake, CI |
| Lowest n+ node (own row) | at least -0.3 V | -0.228 V | -0.268 V | -0.174 V | converter, CI |
| The same over a wake (own row) | at least -0.3 V | -0.252 V | -0.285 V | -0.183 V | wake, CI |
| Largest gate voltage of the logic over VIN (printed) | | 1.081 | 1.085 | 1.092 | converter, CI |
| Smallest on-state VGS of a floating switch | | 0.91 V | 0.60 V | 1.01 V | converter, CI |
| Controller power in regulation | 5 uW budget at tt | 11.3 uW | 7.9 uW | 14.6 uW | converter, CI |
| No-load quiescent current | at most 10 uA at tt | 5.99 uA | | | quiescent, CI |
| Power-down input current, unloaded | at most 2 uA at ff_hot | | | 1.80 uA | powerdown, sim |
| Comparator offset, 20 mismatch samples | at most 12 mV at ss_cold | | 7.4 mV worst, 0.4 mV best | | comparator, CI |
| Non-overlap dead time, nominal (own rows) | 1.5 to 4 ns | 2.06 to 2.14 ns | 2.90 to 3.06 ns | 1.59 to 1.70 ns | nonoverlap, sim |
| Non-overlap dead time, 20 mismatch samples (own rows) | 1.5 to 4 ns | | longest 3.14 ns | shortest 1.55 ns | nonoverlap, sim |
| Comparator decision at 1 mV (own row) | at most 15 ns | | 4.34 ns | | comparator, CI |
| S3 pair output resistance at full rate, three drawn blocks extracted | at most 450 ohm | 320 ohm | 420 ohm | 287 ohm | s3_pair (stackcap_s3), `signoff run` outside CI |

Bold figures miss their row and are on [signoff/pending](signoff/pending) with their reasons and attempts, as is
every part of the specification that is not built yet. Efficiency at ff_hot is capped at 72.7% by the 5:8 ratio
itself, and the converter bench prints the rest of its losses (gate drive 15.9 uW, comparator and clock 5.1 uW,
controller 14.6 uW). The gate stress is set by the bootstrap drivers' turn-off, where the kicked node K lags the top
plate as it falls by about VIN, so every driver sits a few percent above VIN (doc/failures.md keeps the attempts).
The dead times are those of the non-overlap schematic without the wire loads it lost when it was drawn, and the
converter figures were run before that change (doc/sizing.md gives both).

![VOUT, phases and READY at tt](doc/converter_tt.png)

The converter bench at tt (sim run, same cells) starts from a regulated state with one segment and runs 3.25 us. The
efficiency window is 2.5 us between rising fires of the same phase after 0.45 us.

![Wake at tt](doc/wake_tt.png)

The wake bench at tt (sim run) starts with every capacitor at 0 V and raises EN at 0.3 us. S1 and S2 build V1 and
V2 on all four segments while S3 is held and the precharge follows the comparator, S3 starts once VOUT is above
VREF, and the count falls to one segment before READY.

### Records outside CI

| Record | Result | Run |
|---|---|---|
| Efficiency window of 2.5 us against 5.2 us, same run | 65.153% against 65.144%, same output mean and ripple | converter bench at tt with STACKCAP_WINDOW=5e-6 STACKCAP_STOP=5.9e-6, sim, before the last change of the kick capacitors in S1 and S2 |
| Ripple at 1.28 V, tt (review case R4) | 19.1 mV, one segment on 53% of clocks, mean 0.598 V | converter bench with `--at vdd=1.28`, sim, same cells as the line above; the bench's 2.5 us window missed its second fire by 50 ns, so the figures were taken over 0.825 to 3.275 us of its waveform |
| Wake into 10 nF at ss_cold | 9.01 us to within 3%, READY at 10.63 us, VOUT peak 0.602 V, largest gate voltage 1.10 VIN, lowest n+ node -0.283 V. Against 1.64 us at 1 nF, the wake grows by about 0.82 us per nF, the time the precharge (about 0.7 mA at ss_cold) takes to lift the load capacitor to 0.6 V | wake bench with STACKCAP_CLOAD=10e-9 STACKCAP_STOP=20e-6, sim, before the last change of the kick capacitors in S1 and S2 |
| Crossings of every block | every block works at every crossing; gate stress above VIN as at the corners | doc/crossings.md, benches/crossings.py |

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which the project needs and
does not contain. `signoff run signoff/stackcap_s3.toml` runs DRC, LVS and extraction of the three drawn blocks and
the S3 pair's output-resistance row on them at the three locked corners, and `signoff run signoff/stackcap.toml`
runs every other bench at those corners with cell_s3 extracted, the 20-sample mismatch runs, and the planted faults,
and holds each figure to its row. The last line of each is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: controller build, synthesis, layout, measurement tests, then `signoff run` on both configurations |
| `make layout` | draws cell_s3, nonoverlap and phase_buffer_s3 into build/layout with Magic |
| `make converter CORNER=ss_cold` | one bench at one corner (also wake, powerdown, quiescent, comparator, nonoverlap, devices) |
| `make logic` | the controller's testbench around the real-number model, and the reset test, in Icarus Verilog |
| `make model` | builds the real-number model's scenario bench into build/model |
| `python3 benches/model_sim.py regulate load_current=20e-6` | one model scenario (regulate, step, wake or sweep), parameters and settings as name=value |
| `python3 benches/crossings.py -j 2` | the block benches at the crossings, outside CI |
| `python3 benches/controller_budget.py` | the controller's power on transistors for two fixed patterns at tt |

CI runs `.ci/run`, which installs what it uses (make, GNU time, NumPy, Matplotlib, pytest), checks that the tools are
present (signoff, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout), runs `make test`, prints
signoff/pending, the CPU time of every bench run, the total CPU time and the wall time, and fails on SIGNOFF FAIL or
ERROR in either configuration.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V, the only supply |
| VSS | ground | |
| VOUT | output | regulated 0.6 V, 0 to 200 uA, 1 nF outside; a straight line through the 1 nF and 10 nF wakes at ss_cold keeps the wake within 5 us up to about 5 nF |
| VREF | input | 0.6 V reference, sampled by the comparator |
| CLK | input | 20 MHz, VIN levels |
| EN | input | high runs, low is power-down; must be low while VIN ramps |
| READY | output | high once the output is regulated after EN |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | the Magic scripts of the drawn blocks, their row helpers and the script that plots a layout |
| benches/ | ngspice decks, `run.py` with `measure.py` for the whole-converter benches, the controller replay and the crossings |
| rtl/ | the controller and its co-simulation wrapper |
| model/ | the real-number model of the macro, the macro around it and its scenario bench |
| tb/ | the controller's self-checking testbench and the Icarus reset test |
| flow/ | synthesis of the controller |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | sizing, design review, design failures, crossings, plots |
| tests/ | tests of the measurement code, test inputs and planted faults |

## Simulation time

A whole-converter run has about 1,140 transistors and ngspice spends almost all of its time evaluating the PSP
models. The converter run starts from a regulated state and runs 3.25 us, and the wake run stops 1.5 us after READY.
In the last CI run the converter took 17.4 CPU-minutes at tt, 20.3 at ss_cold and 15.7 at ff_hot, each including
2.3 to 2.8 minutes of controller replay, and a wake run 17.8 to 19.2. The whole of CI took 23 minutes of wall time
and 166.1 CPU-minutes on 8 cores, as .ci/run printed, which also lists the CPU time of every run.
