# stackcap datasheet

stackcap is a hard-macro step-down converter for IHP SG13G2. It makes a regulated 0.6 V rail at up to 200 uA from a
1.08 to 1.32 V input, from -20 to 85 C, for near-threshold logic that runs from a single 1.2 V cell supply. It needs
no inductor and no external capacitor other than the load's own decoupling (about 1 nF). The power train is a fixed
5:8 recursive switched-capacitor (RSC) chain of three 2:1 stages, and every floating switch is a thin-oxide NMOS
whose gate is lifted by its own bootstrap capacitor. The switches therefore keep full drive at the slow, cold corner
while no gate oxide sees more than about the input voltage.

## Block diagram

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

Each of the four segments is a complete RSC with private V1 (VIN/2) and V2 (VIN/4) rails. S3 stacks its flying
capacitor between VIN and V2, so its no-load output is (VIN + V2)/2 = 5/8 VIN, 750 mV at 1.2 V. A StrongARM
comparator compares VOUT with VREF at every rising edge of the 20 MHz clock, and on the falling edge the controller
toggles the phase of every active segment if VOUT was below VREF. This is pulse-density modulation (PDM): the share
of clocks that fire follows the load, and the controller adds or drops a segment when a window of 16 decisions has
too many or too few fires. A load step that the running segments cannot follow shows as fires on every decision. The
fourth or fifth fire in a row adds a segment, and every second fire after it adds another until the run ends or all
four run. The windows then shed what the load does not need.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | 1.08 to 1.32 V, the only supply |
| VSS | ground | |
| VOUT | output | regulated 0.6 V, 0 to 200 uA |
| VREF | input | 0.6 V reference, sampled by the comparator (about 38 pF of decoupling on chip) |
| CLK | input | 20 MHz, VIN levels |
| EN | input | high runs, low is power-down; must be low while VIN ramps |
| READY | output | high once the converter regulates after EN (see Wake for what it guarantees at light load) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -20 | 27 | 85 | C |
| CLK frequency | | 20 | | MHz |
| VREF | | 0.6 | | V |
| Load current | 0 | | 200 | uA |
| Load capacitance on VOUT for the 5 us wake | 1 | | about 5 | nF |

## Operation

### Wake

EN is sampled on the rising clock edge and acted on at the third consecutive sample, so pulses shorter than two
clocks are ignored in both directions. The controller's core then leaves reset, and the wake builds the rails stage
by stage: S1 alone for 8 clocks, then S1 and S2 for 8 clocks, all unboosted, while S3 is held in one phase. A
current-limited PMOS precharges VOUT (about 1.1 mA at tt, 0.8 mA at ss_cold) on every decision below VREF. S3 starts
once a decision finds VOUT above VREF, with its first four toggles unboosted. If the load takes more than the
precharge gives, S3 starts anyway after 127 clocks of precharge (6.35 us). The wake time grows with the load
capacitance by about 0.8 us per nF at ss_cold, the time the precharge takes to lift it.

READY rises on a 16-decision boundary once the segment count has held for two windows of 4 decisions (or after 64
decisions if the count keeps moving, and the windows of 16 decisions in regulation then settle it), and once the
loop has shown that VOUT is at VREF: either S3 has fired after the precharge, or 32 decisions in a row have found
VOUT above VREF. The second case is the one at no load, where there is no load to draw VOUT down after the precharge. READY
therefore means that VOUT is at least VREF less the ripple and that the controller regulates. It does not mean that
VOUT is within 3% of 0.6 V: with little load VOUT can sit up to one precharge step above VREF until the load draws
it down (30 mV in the model at every corner), and after a wake with no load VOUT can rise above VREF by more than
one precharge step with no fire, on the transistors, until a load draws it below VREF. At no load, READY does not
mean that VOUT is in band. READY rises within 3 us of EN at every load from none to 200 uA
in the controller's testbench around the model.

### Regulation

In regulation each fire of a segment moves a packet of charge from its S3 flying capacitors onto VOUT. The packet
shrinks as VOUT approaches the no-load level 5/8 VIN, so one segment at full rate has an output resistance of a few
hundred ohms and the controller runs more segments when the load or a low VIN needs them. The ripple is the packet
over the load capacitance, about 15 to 25 mV into 1 nF at 200 uA. The output mean sits a few millivolts above VREF
less the comparator's offset, because the comparator only asks for a fire once VOUT has fallen below VREF.

The efficiency is bounded by the ratio: at most VOUT/(5/8 VIN), 80% at 1.2 V and 72.7% at 1.32 V. The rest of the
loss is the gate drive and bottom-plate charge of each toggle, the comparator and clock path on every clock, and the
controller. At light load the per-clock losses dominate.

### Light load

Once one segment is left and a window of 16 decisions has seen fewer than five fires, with the count unchanged for
two windows, the controller enters its light-load state. The decision counter and the fire tally stop, and only the
EN synchroniser, the two clock-gate latches and the fire path still see the clock. The comparator keeps deciding on
every clock and every decision below VREF still fires at once, so a load step is met exactly as in full-rate
regulation. The third or fourth fire in a row ends the state and the windows start again, and from the fourth or
fifth fire on the run adds segments. At 200 uA the state is entered only where one segment fires on fewer than about 5 clocks in 16, for
example at 1.32 V with the model's typical parameters.

| Controller energy at tt | Full rate | Light-load state |
|---|---|---|
| per clock | 0.322 pJ | 0.089 pJ |
| per fire, on top | 0.592 pJ | 0.587 pJ |

These are block replays of the synthesized controller on the kit's transistors at tt, one segment, made by the model
bench (`signoff sim` on the code of commit c2b781e). At 20 MHz the light-load state takes the controller's own share
from about 6.4 uW to 1.8 uW plus its fires. With no load the quiescent bench reads 1.83 uW for the controller and
4.01 uA in all at tt (transistors, the same commit, from a regulated start), against 4.0 uW and 5.82 uA before.
After a wake with no load the macro draws more than that for microseconds after READY, falling slowly; how long it
takes to come down to the regulated start's figure has not been run here. The comparator and the clock path still take about 3 uW at 20 MHz, since dividing
them would let a step to 200 uA pull 1 nF down by 10 mV for every clock skipped.

### Power-down

When EN has been low for three samples the controller stops the segments with every phase at 0, clears its
registers, drops clock_on and so closes the clock gate at CLK. The controller's core then loses its supply through a
thick-oxide header, and only the header's gate drive and a two-flop reset synchroniser stay on VIN. CLK may keep
running. VOUT is left floating and discharges through the load. Each bootstrap driver rests off, its gate on the
bottom plate and K with the top plate at VIN, held there by a small device on ONB, and a weak device across each
flying capacitor, on while the stage is unboosted, empties it, so a long power-down leaves the capacitors empty
rather than charged by leakage. A wake after it starts from that state (the wake_powerdown bench).

## Electrical characteristics

Every figure comes from the CI run of commit 1324a7b (`signoff run signoff/stackcap.toml`) at the three corners, unless
its row names another run: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow MOS, flying capacitance at its low end) and ff_hot (1.32 V, 85 C, fast
MOS, flying capacitance at its high end). "Transistors" means the whole converter in ngspice with cell_s3, the non-
overlap generator and the S3 phase buffer from their extracted layouts (capacitance only), the other blocks from
their schematics with estimated wire loads, and the controller co-simulated from its RTL. The controller's own power
in those rows is its synthesized netlist replayed on the kit's standard-cell transistors over 16 clocks of the same
run. "Model" means the real-number model on block runs made in the same bench at the same corner. Bold figures miss
their limit and are listed under known limitations.

| Parameter | Conditions | Limit | ss_cold | tt | ff_hot | Source |
|---|---|---|---|---|---|---|
| Output mean | 200 uA (3 kohm) into 1 nF | 0.57 to 0.63 V | 0.601 V | 0.596 V | 0.600 V | Transistors |
| Efficiency, controller included | 200 uA | at least 60% | 65.4% | 64.2% | **58.94%** | Transistors |
| Efficiency | 200 uA |  | 65.8% | 63.7% | 58.5% | Model |
| Model against transistors | efficiency at 200 uA | at most 3 points | 0.31 | 0.55 | 0.31 | Both |
| Output ripple, peak to peak | 200 uA into 1 nF, 2.5 us from a regulated start | at most 40 mV | 25.4 mV | 15.4 mV | 20.3 mV | Transistors |
| Output ripple, peak to peak | 200 uA into 1 nF, the 5 us after READY in a wake | at most 40 mV | 25.1 mV | 15.5 mV | 20.6 mV | Transistors (ss_cold outside CI) |
| Output mean | the same 5 us after READY | 0.57 to 0.63 V | 0.601 V | 0.596 V | 0.600 V | Transistors (ss_cold outside CI) |
| Share of clocks that fire (segments) | 200 uA, regulated start |  | 0.41 (4) | 0.69 (1) | 0.43 (1) | Transistors |
| Share of clocks that fire (segments) | the same 5 us after READY |  | 0.39 (4) | 0.69 (1) | 0.43 (1) | Transistors (ss_cold outside CI) |
| Wake to within 3%, 16-clock mean | EN to VOUT, 1 nF and 3 kohm, from a discharged macro, held to the end of the run | at most 5 us | 1.71 us | 1.40 us | 1.96 us | Transistors |
| READY after EN | the same |  | 2.98 us | 2.98 us | 3.08 us | Transistors |
| Wake to within 3%, 16-clock mean / READY after EN | the same, from the operating point with EN low (a long power-down) | at most 5 us | 1.60 / 2.08 us | 1.30 / 2.88 us | 1.97 / 2.88 us | Transistors |
| Power-down input current | CLK running, no load | at most 2 uA at ff_hot |  |  | 1.96 uA | Transistors |
| No-load quiescent current | EN high, no load, from a regulated start (more after a no-load wake, see Light load) | at most 10 uA at tt |  | 4.01 uA |  | Transistors |
| Output mean with no load | regulated start | 0.57 to 0.63 V |  | 0.622 V |  | Transistors |
| Output mean with no load | after a wake with no load | 0.57 to 0.63 V | **0.634 V** | **0.657 V** | **0.635 V** | Model |
| READY after EN with no load | 1 nF |  |  | 2.98 us |  | Transistors, `make wake_noload` on the code of 21ca0b0 |
| Controller power, synthesized netlist | 200 uA / no load | 5 / 3 uW budget at tt | 9.3 uW | **11.6** / 1.84 uW | 15.1 uW | Transistors |
| Efficiency at 20 uA |  | 55% stretch at tt | 52.4% | **53.2%** | 40.9% | Model |
| Efficiency at 20 uA, 30 kohm |  |  |  | 51.7% |  | Transistors, `make converter_20u` at c2b781e |
| Efficiency at 2 uA |  |  | 21.2% | 18.4% | 9.5% | Model |
| Largest gate voltage of a switch or driver, over VIN | regulation | at most 1.0 | **1.076** | **1.056** | **1.052** | Transistors |
| The same over a wake | from a discharged macro / from the operating point with EN low | at most 1.0 | **1.086** / **1.086** | **1.095** / **1.095** | **1.080** / **1.071** | Transistors |
| Largest VDS over VIN | regulation / wake from a discharged macro / wake from the operating point with EN low | at most 50 mV | 43 / 43 / **53** mV | 17 / 25 / 45 mV | 6 / 30 / 30 mV | Transistors |
| Lowest n+ node | the same three | at least -0.3 V | -0.268 / -0.296 / -0.298 V | -0.228 / -0.260 / -0.260 V | -0.174 / -0.189 / -0.256 V | Transistors |
| Smallest on-state VGS of a floating switch | regulation |  | 0.52 V | 0.86 V | 1.00 V | Transistors |
| Comparator offset | 20 mismatch samples | at most 12 mV at ss_cold | 0.4 to 7.4 mV |  |  | Transistors, comparator bench |
| Comparator decision | 1 mV of overdrive | at most 15 ns | 4.34 ns | 3.30 ns | 3.06 ns | Transistors, comparator bench |
| Non-overlap dead time | nominal | 1.5 to 4 ns | 3.38 to 3.57 ns | 2.36 to 2.48 ns | 1.79 to 1.92 ns | Transistors, extracted generator |
| Load step 20 to 200 uA, dip below 0.6 V | 1 nF | output at least 0.57 V | 25.1 mV | 14.8 mV | 14.9 mV | Model |
| Load step 200 to 20 uA, overshoot above 0.6 V | 1 nF |  | 21.8 mV | 13.1 mV | 22.1 mV | Model |
| Recovery after the step up / down | 16-clock mean within 1%, count settled |  | 0.96 / 2.48 us | 0.25 / 0.38 us | 0.24 / 0.11 us | Model |
| Wake to within 3% | 1 nF and 3 kohm |  | 1.75 us | 1.50 us | 2.29 us | Model |

### Load regulation

Output mean against a constant-current load, from the model (CI run of 1324a7b). Below about 50 uA the output sits
above VREF by part of a packet, and with no load by up to one precharge step in the model (table above). On the
transistors, after a wake with no load, VOUT can rise further with no fire until a load draws it below VREF (Wake).

| Load | 2 uA | 5 uA | 10 uA | 20 uA | 50 uA | 100 uA | 200 uA |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.603 V | 0.603 V | 0.602 V | 0.602 V | 0.600 V | 0.601 V | 0.596 V |
| tt | 0.607 V | 0.607 V | 0.606 V | 0.606 V | 0.604 V | 0.602 V | 0.597 V |
| ff_hot | 0.611 V | 0.611 V | 0.611 V | 0.610 V | 0.609 V | 0.607 V | 0.602 V |

The comparator offset is the largest and smallest of 20 fixed-seed mismatch samples at ss_cold. The dead time is the
shortest and longest over the three stage pairs, both edges and the hold state, and over 20 mismatch samples it
stays within 1.75 ns (shortest, ff_hot) and 3.69 ns (longest, ss_cold).

## Curves

![Efficiency against load](efficiency_load.png)

Efficiency against a constant-current load from the model at each corner, with the transistor figure at 200 uA (3
kohm) beside it (the CI run of commit 1324a7b, model and transistors). Below about 50 uA the comparator and the clock
path dominate, because they decide on every clock whatever the load, while the controller's share falls in its
light-load state. At 20 uA and tt the model gives 53.2%, short of the 55% stretch goal by 1.8 points. The
comparator and clock path take 3.0 uW of the 22.8 uW input there, the controller 2.6 uW and the toggles' parasitic
charge 2.2 uW.

![VOUT and phases at tt](converter_tt.png)

The converter at tt from a regulated start with one segment (transistors, the CI run of commit 1324a7b). Each rising
and falling edge of a phase is one fire.

![Wake at tt](wake_tt.png)

A wake from a fully discharged macro into 1 nF and 3 kohm at tt (transistors, the CI run of commit 1324a7b). EN
rises at 0.3 us. S1 and S2 build the rails on all four segments while S3 is held and the precharge follows the
comparator, S3 starts once VOUT is above VREF, and the count falls to one segment before READY. In the 5 us after
READY one segment fires on 0.69 of the clocks, with 15.5 mV of ripple.

![Load step at tt](load_step.png)

A load step from 20 to 200 uA and back into 1 nF at tt (model, the CI run of commit 1324a7b). One segment carries
both loads, so VOUT dips by 15 mV after the step up, one packet of charge, and the 16-clock mean is back within 1%
after 0.25 us. At ss_cold one segment cannot carry 200 uA. The run of fires adds a segment at its fourth or fifth
fire and another at every second fire after it, so the dip is 25 mV and the 16-clock mean is back within 1% after
0.96 us.

![cell_s3 layout](cell_s3_layout.png)

The drawn S3 cell: eight 5 pF MIM units in a regular array, the four switches each beside its bootstrap driver, and
the top-switch drive (layout/cell_s3.tcl, drawn by `make layout`).

## Area

| Part | Area | Source |
|---|---|---|
| cell_s3, 8 instances | 8 x 42,298 um^2 = 0.338 mm^2 | drawn cell |
| cell_s1 and cell_s2, 4 instances each | about 0.254 mm^2 | estimate at the drawn cell's 5,287 um^2 for each 5 pF unit |
| Non-overlap generator, 4 instances | 4 x 7,191 um^2 = 0.029 mm^2 | drawn cell |
| Phase buffers, 24 instances | about 0.011 mm^2 | estimate at the drawn S3 buffer's 463 um^2 |
| V1 and V2 hold capacitors, VREF decoupling | about 0.036 mm^2 | MIM area of the schematic |
| Controller | 5,496 um^2 | placed and routed by the OpenROAD flow |
| Comparator, clock gate, precharge PMOS | under 0.005 mm^2 | estimate |
| Total | about 0.68 mm^2 | |

The flying capacitors take most of the area: 112 units of 5 pF.

## Known limitations

The following stand on signoff/pending with their best figures and attempts.

| Item | Best figure | What sets it |
|---|---|---|
| Efficiency at 200 uA, ff_hot | 59.93% against 60% (58.94% now) | the 5:8 ratio caps it at 72.7% at 1.32 V, and 45.1 uW goes to the ratio and the switches, 18.3 uW to gate drive, 5.3 uW to the comparator and clock and 15.1 uW to the controller |
| Largest gate voltage over VIN, regulation | 1.052 to 1.076 | the bootstrap drivers' turn-off, where the kicked node K lags the falling top plate |
| Largest gate voltage over VIN, wake | 1.071 to 1.095, from either start | the same turn-off |
| Largest VDS over VIN, wake from the operating point with EN low | 53 mV at ss_cold against 50 | S1's first toggle, where ON lifts the reset node of the top switch's drive while ONB kicks its gate down |
| Controller power at 200 uA and tt | 11.6 uW against a 5 uW budget | clocked logic that sees every clock, since the light-load state is not entered at full load; the routed core draws more still (README, Controller power) |
| Output mean with no load, after a wake | up to 0.657 V in the model | the last precharge step, a whole clock of 1.1 mA at tt, and no load to draw VOUT down; on the transistors VOUT also keeps rising after the last fire, by a current in the macro whose source is not traced, so READY does not mean that VOUT is in band there |
| Efficiency at 20 uA, tt | 53.2% against the 55% stretch goal | the comparator and clock path at 20 MHz and each toggle's parasitic charge |

The controller's power at 200 uA and tt (11.0 uW, its synthesized netlist replayed on transistors) is twice its 5 uW
budget. The decision counter, the two clock-gate latches and the EN synchroniser take about 4 uW by themselves at
full rate. With no load the light-load state stops the counter, and the controller takes 1.83 uW.

The model moves all the charge of a fire at the falling clock edge, while the transistors spread it over the phase.
Its ripple at 200 uA is therefore wider than the transistors' (23.6 mV against 14.9 mV at tt), and its wake differs
from the transistors' by a few hundred nanoseconds. Its efficiency is the figure it is held to.

ngspice has no periodic noise analysis, so no output noise is given.
