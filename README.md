# stackcap

stackcap is a hard-macro step-down switched-capacitor converter for IHP SG13G2. It turns a 1.08 to 1.32 V rail
into a regulated 0.6 V at up to 200 uA for near-threshold logic, from -20 to 85 C. The power train is a fixed 5:8
recursive switched-capacitor (RSC) chain of 2:1 cells, and every floating switch is an sg13_lv_nmos whose gate is
lifted by its own bootstrap capacitor above the terminal that is lower when it turns on. Switches to VIN and VSS are
driven through capacitive dividers to about 0.85 VIN.

A StrongARM comparator checks VOUT against a 0.6 V reference on every cycle of a 20 MHz clock, and a SystemVerilog
controller fires the power train by pulse-density modulation (PDM). The power train is split into four identical
segments with private V1 and V2 rails, each held by a 2 pF capacitor, and the controller runs as many segments as
the load needs. It adds them one at a time, at the end of a window of 16 decisions or during a run of fires, where
the fourth or fifth fire in a row adds one and every second fire after it another, as a load step brings. A wake from power-down builds the rails stage by stage: S1 alone,
then S1 and S2, both unboosted, while S3 is held in one phase and a current-limited PMOS precharges VOUT under the
comparator's control. S3 starts once VOUT is above VREF (or after 127 clocks of precharge), its first four toggles
unboosted, and READY rises once the segment count has settled and either S3 has fired or 32 decisions in a row have
found VOUT above VREF. At no load the second holds, so READY rises there too, but it does not mean that VOUT is in
band there: after a wake with no load VOUT can rise above VREF by more than one precharge step with no fire, until a
load draws it below VREF ([datasheet](doc/datasheet.md#wake)).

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

The real-number model (model/stackcap_model.sv) stands for the analog macro in the chip's simulations, and
model/stackcap_macro.sv puts it together with the controller's RTL. At every rising clock edge its comparator
compares VOUT with VREF, and every toggle of a running segment moves seg_g (seg_vnl - VOUT) of charge onto the
output capacitor, drawing seg_ratio of that charge from VIN plus a parasitic charge seg_qpar of its own. The
comparator and clock path cost a charge per clock and a charge per change of the comparator's decision, the
controller an energy per clock and per fire, and leakage flows all the time. Its parameters come from block runs at
the same corner in the same bench (benches/blocks.py): one segment toggled at full rate into VOUT held at 0.55 and
0.65 V, the clock path and comparator with VOUT held above VREF and with VOUT stepping across it every two clocks,
the precharge PMOS, and the controller's netlist replayed on transistors. The controller's testbench runs around it.

## Results

The [datasheet](doc/datasheet.md) gives the macro's characteristics and curves. Every figure below comes from the CI
run of commit 1324a7b (`signoff run signoff/stackcap.toml`, with `signoff run signoff/stackcap_s3.toml` for the S3
pair). "Transistors" is the whole converter in ngspice with cell_s3, the non-overlap generator and the S3 phase
buffer from their extracted layouts (capacitance only), the other blocks from their schematics, and the controller
co-simulated from its RTL. Where a row includes the controller, its power comes from the synthesized netlist
replayed on the kit's standard-cell transistors over 16 clocks of the same run's own clock, EN and comparator
decision (converter and quiescent benches), or from its static power-down state at ff_hot and 85 C (powerdown
bench), in both cases with the core drawing from VIN through its header. "Model" is the real-number model
(model/stackcap_model.sv) with the real controller RTL, on parameters from block runs made in the same bench at the
same corner (benches/blocks.py). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow MOS, worst
resistors, best capacitors) and ff_hot (1.32 V, 85 C).

| Figure | Specification | ss_cold | tt | ff_hot | Source |
|---|---|---|---|---|---|
| Output mean at 200 uA into 1 nF | 0.57 to 0.63 V | 0.601 V | 0.596 V | 0.600 V | transistors |
| Efficiency at 200 uA, controller included | at least 60% | 65.4% | 64.2% | **58.94%** | transistors |
| Efficiency at 200 uA | | 65.8% | 63.7% | 58.5% | model |
| Model against transistors, efficiency at 200 uA | at most 3 points | 0.31 | 0.55 | 0.31 | both |
| Efficiency at 20 uA | 55% stretch at tt | 52.4% | **53.2%** | 40.9% | model |
| Efficiency at 2 uA | | 21.2% | 18.4% | 9.5% | model |
| Output ripple at 200 uA into 1 nF | at most 40 mV | 25.4 mV | 15.4 mV | 20.3 mV | transistors |
| Share of clocks that fire (segments active) | | 0.41 (4) | 0.69 (1) | 0.43 (1) | transistors |
| Wake to within 3% from a discharged macro (16-clock mean of VOUT, held to the end of the run) | at most 5 us | 1.71 us | 1.40 us | 1.96 us | transistors |
| READY after EN | | 2.98 us | 2.98 us | 3.08 us | transistors |
| Wake to within 3% from the operating point with EN low (own row) / READY after EN | at most 5 us | 1.60 / 2.08 us | 1.30 / 2.88 us | 1.97 / 2.88 us | transistors |
| Output ripple over the 5 us after READY, wake into 1 nF and 200 uA (own row at tt and ff_hot) | at most 40 mV | 25.1 mV (record) | 15.5 mV | 20.6 mV | transistors |
| Output mean over the same 5 us (own row at tt and ff_hot) | 0.57 to 0.63 V | 0.601 V (record) | 0.596 V | 0.600 V | transistors |
| Share of clocks that fire over the same 5 us (segments active) | | 0.39 (4) (record) | 0.69 (1) | 0.43 (1) | transistors |
| Largest gate voltage, switches and drivers, over VIN | at most 1.0 | **1.076** | **1.056** | **1.052** | transistors |
| The same over a wake from a discharged macro | at most 1.0 | **1.086** | **1.095** | **1.080** | transistors |
| The same over a wake from the operating point with EN low (own row) | at most 1.0 | **1.086** | **1.095** | **1.071** | transistors |
| Largest VDS over VIN (own row) | at most 50 mV | 43 mV | 17 mV | 6 mV | transistors |
| The same over a wake from a discharged macro (own row) | at most 50 mV | 43 mV | 25 mV | 30 mV | transistors |
| The same over a wake from the operating point with EN low (own row) | at most 50 mV | **53 mV** | 45 mV | 30 mV | transistors |
| Lowest n+ node (own row) | at least -0.3 V | -0.268 V | -0.228 V | -0.174 V | transistors |
| The same over a wake from a discharged macro (own row) | at least -0.3 V | -0.296 V | -0.260 V | -0.189 V | transistors |
| The same over a wake from the operating point with EN low (own row) | at least -0.3 V | -0.298 V | -0.260 V | -0.256 V | transistors |
| Largest gate voltage of the logic over VIN (printed), regulation / wake | | 1.144 / 1.144 | 1.053 / 1.153 | 1.053 / 1.156 | transistors |
| Smallest on-state VGS of a floating switch | | 0.52 V | 0.86 V | 1.00 V | transistors |
| Controller power in regulation, synthesized netlist (own row at tt) | at most 5 uW | 9.3 uW | **11.6 uW** | 15.1 uW | transistors |
| Controller power with no load, synthesized netlist (own row) | at most 3 uW at tt | | 1.84 uW | | transistors |
| Output mean with no load (own row) | 0.57 to 0.63 V at tt | | 0.622 V | | transistors |
| No-load quiescent current, from a regulated start | at most 10 uA at tt | | 4.01 uA | | transistors |
| No-load input current | | 3.49 uA | 3.99 uA | 8.28 uA | model |
| Output mean with no load, after a wake with no load (own row) | 0.57 to 0.63 V | **0.634 V** | **0.657 V** | **0.635 V** | model |
| Lowest output over a step from 20 to 200 uA into 1 nF (own row) | at least 0.57 V | 0.575 V | 0.585 V | 0.585 V | model |
| Power-down input current, unloaded | at most 2 uA at ff_hot | | | 1.96 uA | transistors |
| Comparator offset, 20 mismatch samples | at most 12 mV at ss_cold | 7.4 mV worst, 0.4 mV best | | | transistors |
| Comparator decision at 1 mV (own row) | at most 15 ns | 4.34 ns | 3.30 ns | 3.06 ns | transistors |
| Non-overlap dead time, nominal (own rows) | 1.5 to 4 ns | 3.38 to 3.57 ns | 2.36 to 2.48 ns | 1.79 to 1.92 ns | transistors |
| Non-overlap dead time, 20 mismatch samples (own rows) | 1.5 to 4 ns | longest 3.69 ns | | shortest 1.75 ns | transistors |
| Model's output mean at 200 uA (own row) | 0.57 to 0.63 V | 0.596 V | 0.597 V | 0.602 V | model |
| Model's efficiency at 200 uA (own row, guards the model fault) | at least 60% at ss_cold | 65.8% | | | model |
| S3 pair output resistance at full rate | at most 450 ohm | 443 ohm | 320 ohm | 287 ohm | transistors, stackcap_s3 |
| Controller bench failures and unknown outputs at reset | 0 | | 0 and 0 | | RTL around the model |
| Controller flow: setup and hold slack, routing violations, endpoints without a clock | no negative slack, 0, 0 | | 7.47 ns, 0.05 ns, 0, 0 | | OpenROAD flow |

Bold figures miss their row and are on [signoff/pending](signoff/pending) with their reasons and attempts. In CI the
wake runs on 5 us after READY at tt and ff_hot only. The ss_cold figures marked "record" come from one `signoff sim`
of the wake bench with the 5 us tail at ss_cold, on the controller logic of a33c6df and before the wake bench moved
to KLU (33.6 CPU-minutes); there four segments fired singly or in pairs. Efficiency at ff_hot is capped at 72.7% by
the 5:8 ratio itself, and the converter bench prints the rest of its losses there (ratio and switches 45.1 uW, gate
drive 18.3 uW, comparator and clock 5.3 uW, controller 15.1 uW). The light-load state is not entered there at 200
uA, and its logic costs about 0.5 uW at full rate, which took 0.23 points (59.35% in the CI run of 872c573, 59.12%
in that of 21ca0b0). The gate stress is set by the bootstrap drivers' turn-off, where the kicked node K lags the top
plate as it falls, so every driver sits a few percent above VIN (doc/failures.md keeps the attempts). With the
light-load state the model's efficiency at 20 uA and tt is 53.2%, 1.8 points short of the 55% stretch goal. There
the comparator and clock path still take 3.0 uW at 20 MHz, because a step to 200 uA needs a decision on every clock,
and each toggle's parasitic charge about 2 uW. The quiescent bench now starts with S3's capacitors settled in their
positions, and with no load the output mean is 0.622 V and the controller draws 1.84 uW at tt. The planted faults
are each caught in that run: the comparator's input pair (offset 61 to 74 mV), the S2 bootstrap capacitor at a tenth
of its size (the model's efficiency at 200 uA and ss_cold falls to 47.9%), the EN qualification (162 bench failures)
and a unit capacitor left off cell_s3's top plate (LVS).

![VOUT, phases and READY at tt](doc/converter_tt.png)

The converter bench at tt (transistors, CI run of 2474c16) starts from a regulated state with one segment and runs 3.25 us. The
efficiency window is 2.5 us between rising fires of the same phase after 0.45 us.

![Wake at tt](doc/wake_tt.png)

The wake bench at tt (transistors, CI run of 1324a7b) starts with every capacitor at 0 V and raises EN at 0.3 us. S1
and S2 build V1 and V2 on all four segments while S3 is held and the precharge follows the comparator, S3 starts
once VOUT is above VREF, and the count falls to one segment before READY. The run goes on 5 us after READY, where
one segment fires on 0.69 of the clocks and the ripple is 15.5 mV. The wake_powerdown bench starts instead from
ngspice's operating point with EN low, the state that a long power-down leaves, and stops 16 clocks after READY. In
that state every bootstrap driver is off with K at VIN, and the flying capacitors hold at most 0.064 V at tt and
0.126 V at ff_hot (0 at ss_cold), since a weak device empties them while their stage is unboosted.

### Records outside CI

| Record | Result | Run |
|---|---|---|
| Efficiency window of 2.5 us against 5.2 us, same run | 65.153% against 65.144%, same output mean and ripple | converter bench at tt with STACKCAP_WINDOW=5e-6 STACKCAP_STOP=5.9e-6, sim, before the last change of the kick capacitors in S1 and S2 |
| Ripple at 1.28 V, tt (review case R4) | 19.1 mV, one segment on 53% of clocks, mean 0.598 V | converter bench with `--at vdd=1.28`, sim, same cells as the line above; the bench's 2.5 us window missed its second fire by 50 ns, so the figures were taken over 0.825 to 3.275 us of its waveform |
| Wake into 10 nF at ss_cold | 9.01 us to within 3%, READY at 10.63 us, VOUT peak 0.602 V, largest gate voltage 1.10 VIN, lowest n+ node -0.283 V. Against 1.64 us at 1 nF, the wake grows by about 0.82 us per nF, the time the precharge (about 0.7 mA at ss_cold) takes to lift the load capacitor to 0.6 V | wake bench with STACKCAP_CLOAD=10e-9 STACKCAP_STOP=20e-6, sim, before the last change of the kick capacitors in S1 and S2 |
| Crossings of every block | every block works at every crossing, the drawn blocks extracted (one segment 113 to 244 uA where 100 is needed, the drawn S3 pair 294 to 361 ohm); gate stress above VIN as at the corners | doc/crossings.md, `python3 benches/crossings.py -j 6` on the committed cells, transistors with the three drawn blocks extracted |
| Converter at 20 uA at tt | efficiency 51.7% with the controller (3.08 uW, synthesized netlist, replay in the light-load state like the run) included, against 53.4% from the model at the same 30 kohm load in the same bench (53.3% at 20 uA constant current); VOUT mean 0.605 V, ripple 11.1 mV, one segment firing on 7.3% of clocks over 1.38 to 4.13 us; 13.4 CPU-minutes. Before the light-load state: 47.8% against 46.7% (commit 5801cc9) | `make converter_20u`, transistors with the three drawn blocks extracted, commit c2b781e |
| Wake with no load at tt | READY 2.98 us after EN (the model: 2.99 us); the precharge ended at 1.18 us, VOUT peaked at 0.648 V and its 16-clock mean ended at 0.637 V (the model: 0.657 V), so the wake-time row reads no figure; largest gate voltage 1.0625 VIN, of the logic 1.153 VIN; the run stops 16 clocks after READY; 8.0 CPU-minutes | `make wake_noload`, transistors with the three drawn blocks extracted, code of commit 21ca0b0; the model's figures from the CI run of 21ca0b0 |

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build machine, which the project needs and
does not contain. `signoff run signoff/stackcap_s3.toml` runs DRC, LVS and extraction of the three drawn blocks and
the S3 pair's output-resistance row on them at the three locked corners, and `signoff run signoff/stackcap.toml`
runs every other bench at those corners with cell_s3 extracted, the 20-sample mismatch runs, and the planted faults,
and holds each figure to its row. The last line of each is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Some checks judge nothing in these configurations, or leave part of the layout out. All rows below but the last were
reported as N/A or as notes by `signoff run signoff/stackcap_s3.toml` at 66ac05e (SIGNOFF PASS). The last follows
from the configuration signoff/stackcap.toml, which was not run for this table.

| Check | What signoff reports | Why |
|---|---|---|
| Antenna rules | DRC notes that antenna rules are not run | signoff's DRC of drawn cells leaves them out. A gate's antenna ratio depends on the wiring that will join the blocks in the macro's layout, which is not drawn yet, so antennas are not checked anywhere so far. |
| Density rules | DRC runs them only on cells with `density = true` | No block sets it. Density rules hold over windows of the filled die, and fill is added at the chip's top level. |
| LEF | N/A, no block is handed over with a LEF | The macro is not assembled, so there is no abstract to hand over. The drawn blocks are parts of it. |
| DRC, LVS and extraction of bootstrap and supply_drive | not laid out, so not checked | cell_s3's schematic instantiates them, so the configuration lists them for their schematics. Their devices are drawn inside cell_s3 and checked with it. |
| Wire resistance | extracted only where `parasitics = "rc"` | Every drawn block is extracted with capacitance only. Case 28 of the [design review](doc/design_review.rst) gives the S3 pair with wiring resistance. |
| Mismatch in s3_pair | not simulated | The locked S3 row takes no samples. |
| Rebuilt views and goals | N/A, nothing listed | The project commits no Liberty or LEF view and bounds no goal. |
| Logic, Liberty, arcs and reference | nothing to judge in signoff/stackcap.toml | It sets `models.no_liberty`, because its rows judge transistor benches and a real-number model, and the macro has no Liberty view. |

## Controller power

Every row that includes the controller takes its power from the core's synthesized netlist (flow/synth.tcl)
replayed on the kit's standard-cell transistors, with 5 fF on each output and no wiring, over 16 clocks of the
bench's own clock, EN and decisions (benches/controller_power.py). A logic simulation of the same netlist brings
the replay to the run's state: a wake preamble to the run's segment count, then the 16 clocks of the run before the
slice. When the co-simulated RTL is in its light-load state where the transistors start (read from the run's VCD),
the preamble also enters that state, since it needs two settled windows and a sparse one that 16 clocks cannot
rebuild. The bench prints the state of the run and of the replay there. The flow bench times the routed core that
`make routed` builds once into build/flow, stamped with the hashes of its sources (flow/sources), and refuses a
result made from other sources.

The light-load state stops the decision counter and the fire tally at one segment with sparse fires. With no load
the controller takes 1.83 uW in the quiescent bench at tt, against 4.0 uW before (transistors, `signoff sim` at
c2b781e), and at 20 uA 3.08 uW (the record above). At 200 uA and tt one segment fires on about 0.7 of the clocks,
so the state is not entered and the full-load figure is unchanged.

The routed core draws more than the synthesized one. A replay of the routed netlist, made with Yosys's
`write_spice`, each net's capacitance from the flow's SPEF and the registers' starting levels from Icarus on the
kit's cell models, was built and run (commit cbbb63a, `signoff sim` at one corner, not CI). With the flow's hold
uncertainty at 0.5 ns the routed core had 410 cells, 144 of them hold buffers, and drew 27.1 uW in the converter
bench at tt against 9.6 uW for the synthesized netlist. With the hold uncertainty at 0.1 ns and a clock tree of
sg13g2_buf_1 (the flow as it stands now) it still drew 12.7 uW with no load in the quiescent bench at tt (commit
2e22d00), a quiescent current of 13.0 uA against the 10 uA row. The same replay on the controller with the
light-load state drew 7.05 uW with no load, a quiescent current of 8.35 uA (a scratch copy of 2e22d00 with this
work's controller, `signoff sim` at tt, not CI). It has not been run at 200 uA on this controller, and it does not
read the run's light-load state yet, so the rows still take the synthesized netlist and signoff/pending keeps the
routed replay open.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: controller build, the controller's core through the OpenROAD flow, layout, measurement tests, then `signoff run` on both configurations |
| `make routed` | the controller's core through the stock OpenROAD flow into build/flow, once for the flow bench |
| `make layout` | draws cell_s3, nonoverlap and phase_buffer_s3 into build/layout with Magic |
| `make converter CORNER=ss_cold` | one bench at one corner, run in build/sim/converter/ss_cold (also wake, wake_powerdown, powerdown, quiescent, comparator, nonoverlap, devices). The converter and wake benches also plot their run there, even when a row misses. |
| `make logic` | the controller's testbench around the real-number model, and the reset test, in Icarus Verilog |
| `make model` | builds the real-number model's scenario bench into build/model |
| `python3 benches/model_sim.py regulate load_current=20e-6` | one model scenario (regulate, step, wake, quiescent or sweep), parameters and settings as name=value |
| `python3 benches/crossings.py -j 2` | the block benches at the crossings, outside CI, with the drawn blocks extracted (after `make layout`); `--schematic` for schematics only |
| `python3 benches/controller_budget.py` | the controller's power on transistors for two fixed patterns at tt |
| `python3 doc/plot_datasheet.py build/signoff/stackcap doc` | the datasheet's efficiency and load-step plots from a `signoff run` (or a `signoff sim --out` folder) |
| `python3 doc/plot_converter.py RUN.raw OUT.png` | VOUT, the phases and READY from a converter or wake run's waveform, titled with its corner and the blocks it simulated from their extraction |

CI runs `.ci/run`, which installs what it uses (make, GNU time, NumPy, Matplotlib, pytest), checks that the tools are
present (signoff, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout), runs `make test`, prints signoff/pending,
the CPU time of every bench run, the total CPU time and the wall time, and fails on SIGNOFF FAIL or ERROR in either
configuration. The CPU time of each run is listed by .ci/cpu_times. Command benches print their own figures (the flow
and logic benches through benches/cpu_time.sh), and the wall time of a deck run stands for its CPU time, since it is
one single-threaded ngspice run.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V, the only supply |
| VSS | ground | |
| VOUT | output | regulated 0.6 V, 0 to 200 uA, 1 nF outside; a straight line through the 1 nF and 10 nF wakes at ss_cold keeps the wake within 5 us up to about 5 nF |
| VREF | input | 0.6 V reference, sampled by the comparator |
| CLK | input | 20 MHz, VIN levels |
| EN | input | high runs, low is power-down; must be low while VIN ramps |
| READY | output | high once the converter regulates after EN, at any load from 0 to 200 uA; at light load VOUT may then sit up to one precharge step above VREF, and after a wake with no load it can rise further with no fire until a load draws it below VREF, so there READY does not mean that VOUT is in band |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | the Magic scripts of the drawn blocks, their row helpers and the script that plots a layout |
| benches/ | ngspice decks, `run.py` with `measure.py` for the whole-converter benches, `blocks.py` and `model.py` for the block runs and the model bench, `model_sim.py` that runs the model, the controller replay and the crossings |
| rtl/ | the controller and its co-simulation wrapper |
| model/ | the real-number model of the macro, the macro around it and its scenario bench |
| tb/ | the controller's self-checking testbench and the Icarus reset test |
| flow/ | the controller's core through the OpenROAD flow: its configuration, constraints, the step after the clock tree and the timing script |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, sizing, design review, design failures, crossings, plots and the scripts that make them |
| tests/ | tests of the measurement code, test inputs and planted faults |

## Simulation time

A whole-converter run has about 1,140 transistors and ngspice spends almost all of its time evaluating the PSP
models. The converter run starts from a regulated state and runs 3.25 us, the wake run goes on 5 us after READY,
and the quiescent run averages the 16 clocks of its controller slice after 1 us. The wake's 5 us of regulation hold
its ripple and output rows and the wake-time row, whose 16-clock mean of VOUT must stay in the band to the end of
the run. The comparator deck finds its trip point on coarse ramps of 3 mV a clock and then resolves it on fine ramps
of 0.5 mV a clock over 5 mV either side, on the grid of the single pair of ramps it replaced. Each bench makes its
own block runs, so the converter and model benches at one corner both make them.

The whole of CI (the CI run of f0822ce, on a fresh clone with an empty HOME) took 40 minutes of wall time and 251.0
CPU-minutes on 8 cores, as .ci/run printed, over the budget of 180 CPU-minutes, so the budget stands on
signoff/pending (239.8 in the CI run of 7d93396). The CI run of 1324a7b took 223.2, with a store through which the
converter bench took the model bench's block runs; the store was taken out, since the project's benches share no
results and write no cache, and the figures did not change. The 5 us of regulation after READY in the
wake at tt and ff_hot account for about 30 CPU-minutes and the wake from the power-down operating point for about
32. The ledger below is what .ci/run listed for each bench in the CI run of f0822ce. Deck benches print no CPU time,
so their wall time stands for it. Those ran beside others on a loaded machine.

| Bench | CPU-minutes in CI | Of which |
|---|---|---|
| converter, tt / ss_cold / ff_hot | 20.0 / 27.3 / 17.8 | controller replay 2.9 / 4.2 / 2.9, block runs for the model 5.3 / 7.9 / 5.3 |
| wake, tt / ss_cold / ff_hot | 29.3 / 13.8 / 27.0 | 5 us after READY at tt and ff_hot, 16 clocks at ss_cold |
| wake_powerdown, tt / ss_cold / ff_hot | 12.5 / 9.6 / 11.5 | 16 clocks after READY |
| model, tt / ss_cold / ff_hot | 5.4 / 8.1 / 4.6 | block runs (the model itself runs in seconds) |
| quiescent, tt | 5.6 | controller replay 1.3 |
| powerdown, ff_hot | 2.8 | |
| comparator, 3 corners and 20 samples at ss_cold | 8.0 (wall, 23 runs of 17 to 32 s) | |
| nonoverlap, 3 corners and 20 samples at ss_cold and ff_hot | 22.1 (wall, 43 runs of 25 to 38 s) | |
| S3 pair, 3 corners | 2.6 (wall) | |
| flow (timing of the routed core) and logic | under 0.1 each | the flow itself runs in `make routed`, before signoff |

The rest went to the planted faults' reruns, the OpenROAD flow, the layout, DRC, LVS, extraction and the unit tests.

A store that let the model and converter benches of one corner share their block runs saved about 10 CPU-minutes in
single-bench runs, and about 17 in the CI run of 1324a7b, but it was not kept: the project's benches share no results
and write no cache.
