# Design failures

Each entry is a failure that a simulation showed, its cause and what we changed. The runs named are schematic runs.

## Bootstrap capacitor emptied at every turn-off

One segment at full rate into 6 kilohms (a one-segment development bench at tt, not kept in the project) drew 23.4 uA from the driver supply alone, about
1.4 pJ a toggle where the gate charge accounts for 0.4 pJ. The waveform of one driver showed why. The bottom plate
of the bootstrap capacitor was pulled to VSS by the same edge that started pulling the gate down, while the PMOS from
the top plate to the gate was still on, so the top plate fell from 1.65 V to 0.7 V and the capacitor had to be
refilled from VIN every cycle.

We gave the bottom-plate pull-down its own late edge (ONBL, one inverter after ON) and made the top-plate PMOS
smaller, so the gate is already low when the bottom plate lets go of its reference. The driver supply current fell to
9.4 uA in the same run.

## Converter runs far slower than planned

The first whole-converter run at tt took about 40 CPU-minutes for 8 us. ngspice spends almost all of it in device
evaluation (6.5 us for each device and iteration), and the first cut had 1,335 transistors where the plan assumed
about 1,000. Two changes came first. The transient step was 0.1 ns, which ngspice also takes as the largest step,
and gave 13,000 points a microsecond; a 2 ns step lets the truncation error set the step (2,500 points a microsecond,
with less than 1% change in supply current). The phase buffers moved out of the cells into one `phase_buffer` for
each phase of a stage pair, which took out 192 transistors.

In CI the converter run still took 17.4 CPU-minutes at tt and 20.3 at ss_cold, against budgets of 15 and 20. The
tt run (schematic with cell_s3 extracted, 3.25 us) spent 771 of its 932 s of analysis in device evaluation and 111 s
in factoring the matrix (5,598 equations) with Sparse 1.3. A quarter of its 20,669 timepoints were rejected, all on
the truncation error, since itl4=40 left the count unchanged in a 0.6 us trial. Saving fewer nodes gains nothing,
because every saved node of segment 0 is a terminal that the stress figures read.

Two changes went in. The deck asks for KLU, which factors the same iterations in a third of the time. The efficiency
window now starts at the first rise of phase 0 after 0.25 us rather than 0.45 us, since segment 0's rails are at
their cycle levels by then, and the run stops 5 ns after the first rise of phase 0 that closes 2.5 us. `stop when`
conditions on PHASE0_D find that fire at every corner, where a fixed stop had to leave room for the longest gap
between fires. The controller replay still starts at the first fire after 0.45 us, so its figure does not move. The
figures below are `signoff sim` runs with cell_s3 extracted. CPU time on this shared machine varies by up to 20%
with its load (the same tt deck took 791 s and 652 s of analysis for the same 67,289 iterations), so the iteration
counts are given too.

| Corner | Before, CPU-minutes (ngspice + replay) | After | Iterations before, after |
|---|---|---|---|
| tt | 17.9 (15.55 + 2.36, sim) | 13.3 (10.90 + 2.40) | 76,727 to 67,289 |
| ss_cold | 20.3 (CI) | 17.2 (14.84 + 2.38) | 89,287 after |
| ff_hot | 15.7 (CI) | 12.9 (10.40 + 2.45) | 61,666 after |

| Figure at tt | Before (3.25 us, window from 0.575 us) | After (2.83 us, window from 0.275 us) |
|---|---|---|
| Efficiency | 65.403% | 65.413% |
| Output mean, ripple | 0.59626 V, 14.966 mV | 0.59629 V, 14.966 mV |
| Controller power | 11.319 uW | 11.319 uW |
| gate_stress_ratio, logic_stress_ratio | 1.0634, 1.0811 | 1.0632, 1.0811 |
| VDS over VIN, lowest n+ node | 11.42 mV, -0.2284 V | 11.42 mV, -0.2284 V |
| Smallest on-state VGS | 0.9063 V | 0.9063 V |

At ss_cold the run gave 68.421%, 0.59855 V, 20.825 mV, 1.0734, 36.2 mV and -0.2676 V, and at ff_hot 59.828%,
0.59972 V, 20.769 mV, 1.0548, 5.58 mV and -0.1735 V, the same as the CI figures in the README to their printed
digits. The first KLU run, still with the fixed stop at 3.25 us, ended on "timestep too small" at 3.052 us at tt,
2.5 ns after a rising clock edge like the stops under "Timestep too small at ss_cold and ff_hot". The new stop comes
before that point, and ss_cold and ff_hot ran through, but any change of the numerics can bring such a stop back.
A transient step of 2 ns in place of 1 ns (so a largest step of 2 ns) took only 1% fewer iterations a microsecond at
tt and stopped the same way at 2.2025 us, so the step stays at 1 ns.

Replaying the ff_hot slice with KLU (outside CI, the replay's deck is not the bench's) gave the same 14.617 uW in
1.92 CPU-minutes against 2.45 with Sparse 1.3.

## Controller power far over its budget

OpenSTA gives the first controller 21 uW at tt in regulation at 200 uA, against a budget of 4 uW. A lone kit
flip-flop clocked at 20 MHz with its data still comes to 1.28 uW in this OpenSTA, twice the 32 fJ a clock that the
budget assumed, because it adds a pin's default internal-power group on top of the conditional ones. The rest comes
from the register groups that switch on every fire (phase and fire tally), the ripple decision counter, the
synchroniser and the combinational logic that decides on every clock whether a gated group must change. The figure
is used as OpenSTA gives it, so the efficiency and quiescent figures carry it.

We tried one rework, in which every state change waits for the end of a 4- or 16-clock window and the fire tally is
a ripple counter read against a snapshot taken at the start of each window. It came out at 25.8 uW in the same
testbench window (200 uA, tt), not lower, because the subtractor that compares the tally with its snapshot toggles on
every fire and every decision (9.9 uW of combinational power). We kept the first controller. The controller row
stays open on signoff/pending.

## Double clock edges through the input bridge

With two thresholds, the adc_bridge passed the clock through an unknown level on every edge, and Icarus counted
1 to x and x to 0 as two falling edges, so the 16-clock start-up lasted 8 clocks in the co-simulation. Every input
bridge now has one threshold, at VIN/2.

## Stale controller registers behind a closed clock gate

With clock_on low after power-up, stale register values (for example run high in power-down) could sit behind the
closed input clock gate, and two short EN pulses could leave synchroniser values that added up. clock_on now also
stays high while the synchroniser holds anything or any register is about to change.

## OpenSTA reads only ports from an RTL VCD

read_vcd annotated only the ports of the synthesized netlist, since the VCD of the RTL run names registers and not
cell pins, and OpenSTA then took the gated clocks as running on every cycle. A script of our own then read the VCD and
put each bit's activity on the pin that drives the net of that name. That reader has since gone, because the
controller's power now comes from its netlist on the kit's transistors.

## Timestep too small at ss_cold and ff_hot

With the tolerances that made the tt runs fast (reltol 1e-3, trtol 20, abstol 1e-10), the whole-converter runs at
ss_cold and ff_hot stop with "timestep too small" after 3.2 to 4.8 us, and chgtol 1e-13, tried before, had made
Icarus report time reversals in the co-simulation. Every stop falls at the same place in the clock period: 2.21 ns
after a rising edge at ff_hot (4.50221 and 4.75221 us), and 30.92 ns into the period at ss_cold (3.18092 and
3.23092 us), which points at the timing of the digital events around the comparator and the phase switching rather
than at one node of the circuit. Trials outside CI did not settle it. The ss_cold converter deck got past its
failing point to 4 us with ngspice's default tolerances and with rshunt=1e12 added, but with rshunt=1e12 the ff_hot
converter run still stopped at 4.50221 us, the ss_cold converter run at 6.18093 us and the ss_cold wake run at
1.98092 us; only the ff_hot wake run finished (wake_us 2.12 us, outside CI). A hysteresis of 0.2 VIN on the bridge
that carries the comparator's decision into the controller changed nothing: the ff_hot and ss_cold converter runs
stopped at exactly the same times. The benches keep the settings that CI ran, and the rows stay open at those
corners.

The waveforms that the failed CI runs still wrote show the circuit quiet at both stops: the step had grown to 0.15 to
0.35 ns, no saved node moved by more than 17 mV over the last three points, and ngspice gave no node as the cause.
That looks like a breakpoint that the event-driven side asks for just behind the analog time, rather than a node that
will not converge. A trial with the co-simulation wrapper at 1 fs time precision
in place of 1 ps stopped at exactly the same times, so the precision is not the cause. The same logs show that
ngspice sets trtol back to 1 whenever XSPICE devices are present, so the trtol of 20 in the converter decks has no
effect there.

## Bootstrap driver: gate pulled to REF could not finish

To keep the off gate of every floating switch at its lower terminal, we first pulled each gate down to REF instead of
VSS, through the cascode and a two-device stack from ONB and ONBL. In a one-segment development run at tt (full rate,
50 uA, not kept in the project) the input power was 96 uW for 38 uW out. Where REF sits near 0.6 V (S1's switch to
V1, S3's switches to VOUT), the stack's devices have only VIN - REF of gate drive, so G hung at 1.05 V in the off
phase. With G high the recharge PMOS stayed off and the top plate stayed at 0.83 V, which left the pull-down weaker
still. The gate pull-down went back to VSS through its cascode, and the gate only has to fall as fast as the bottom
plate.

## Bootstrap driver: J latch overshoot

Next, K was held by a small latch (K and J) on the capacitor, flipped by a capacitor from ON. The kick that opens the
top-plate switch at turn-off also lands at turn-on, when the top plate is still at VIN, so J rose 0.4 V above its
n-well and a keeper saw 1.5 V between gate and drain (1.48 VIN in the same development run). A cross-coupled version
without the capacitor had the opposite fault: its pull-down from ONB sits at REF, with too little drive to flip the
latch at 1.08 V. Both were dropped.

## Bootstrap driver: what we kept

ONB kicks K up through a 13 fF capacitor at the first edge of turn-off, so the top-plate switch is open before
anything else moves, and K also turns on a switch from the gate to the bottom plate, so the power switch opens at
once. ONBL then takes the bottom plate to VSS and the gate follows it, never below it. BON, which lifts the bottom
plate onto REF, follows ONBL as well, so at turn-on the bottom plate is held at VSS until the gate is up and at
turn-off the reference path is already closed by the gate having dropped to the bottom plate. With the gate pulled
down through a cascode at the same time as the bottom plate (the step before), the lag of K behind the falling top
plate left 1.11 VIN on a driver device. In the one-segment development run at tt the final driver's largest gate
voltage is 1.047 VIN and the input power 65 uW, against 1.29 VIN and 82 uW for the first cut's driver in the same
bench. The last few percent are the off state itself, where K and the top plate sit at VIN while the gate is at
VSS, plus coupling at the edges.

## Regulated start lost the flying capacitors' charge

The first converter run that started from a regulated state (tt, schematic) fired every clock on two segments from
0.9 us and still let VOUT fall from 0.6 V to 0.30 V by 3.4 us. S3's plates sat 0.05 V apart instead of 0.45 V. The
kit's cap_cmim is a 55 mohm resistor in front of the capacitance, so the `.ic` on the plates set the outer nodes
while the capacitor itself started empty, and the first nanoseconds shared the plates' charge away. VREF's 51 pF of
decoupling started empty for the same reason and took a quarter of a microsecond to come up through its 5 kohm. The
bench now gives the inner node of every MIM capacitor in the segments, and of VREF's decoupling, the level of its
first plate. With that the same run regulates at 0.60 V.

## Kick capacitor too small once S3 was drawn

In the S3 pair bench the 3 um kick capacitor of the bootstrap driver no longer pulled K low enough at turn-on to
open the top-plate switch (2,743 ohm for the pair at tt, even on the schematic), since Mk_up pulled K back to the top
plate within a few nanoseconds. Drawn, K carries another 7 to 10 fF. A 6 um kick capacitor works at every corner
with the extracted cell, and S3's bootstrap capacitors grew from 8.8 um to 14 um for the drawn gate and top-plate
wiring (1,114 ohm at ss_cold extracted with 8.8 um, 405 ohm with 14 um).

## Precharge overshoot while the rails built

The first wake from a discharged macro at tt (wake bench, schematic) carried VOUT to 0.89 V, because the precharge PMOS stayed on for the
whole rail build (20 clocks), while at tt it reaches 0.6 V in about 0.5 us. The comparator's decisions were only
acted on in the PRECHARGE state. The precharge now follows the comparator on every clock until S3 starts, so VOUT
waits near VREF however long the rails take. In the next wake run at tt VOUT peaked at 0.63 V.

## Controller replay read EN low

The first converter run with the fast replay gave the controller 27 uW at tt. The replay splices the run's own
stimulus onto a preamble, and with the slice starting 0.775 us into the run, the 16-clock lead reached back to the
first falling clock edge, a few picoseconds into the run, where the buffered EN had not yet settled above VIN/2. The
replay therefore took the power-down preamble and then woke the controller inside the measured slice. The splice now
never goes back into the run's first clock.

## Non-overlap bench stopped after the phase buffer changed

When the phase buffer gained its BOOSTB and BON pins and a first inverter sized per stage, the non-overlap bench
still instantiated it with six nodes, so every run stopped with "Too few parameters for subcircuit type
phase_buffer" and the dead-time rows measured nothing at any corner. Each output of the bench now drives the phase
buffer of its own stage (first inverter 6 um wide on P, 2 um on Q, 1.2 um on R, BOOSTB low) and 15 fF for its wire
and the gate taps in the cells. At tt the dead times moved to 2.24 to 2.34 ns with these loads.

## Non-overlap operating point at ss, -20 C and 1.32 V

At the crossing of ss and -20 C with 1.32 V, the non-overlap bench's operating point came out NaN in gmin stepping,
source stepping and the transient start alike, so the run stopped before its first time step. The same deck at
-19 C, or with rshunt=1e12, or started from zero with uic, ran through and gave the same dead times (1.99 to 2.10 ns)
with the last two. The bench now starts from zero with uic. RUN is low for its first 20 ns, so the generator settles
before anything is measured.

## Timestep too small at an S3 turn-off, ss_cold

With cell_s3 extracted, the ss_cold converter run stopped at 2.08 us on "timestep too small", 5 ns after a clock
edge, while S3's gates and bootstrap bottom plates were falling at a turn-off. The same deck with rshunt=1e12 stopped
at 3.13 us at the same point of the clock period, and with reltol=3e-4 it ran through its whole 3.4 us (18.4
CPU-minutes). The converter bench now uses reltol 3e-4 at ss_cold only, where the tt and ff_hot runs went through
at 1e-3, and says so beside the option.

## Gate stress grew with the larger kick capacitor

The 6 um kick capacitor that the drawn S3 needed (see "Kick capacitor too small once S3 was drawn") first went into
every driver, and the converter's largest driver gate voltage rose from about 1.05 to 1.15 VIN at tt (1.18 VIN in
the wake), all in S1 and S2 (converter and wake benches, schematic with cell_s3 extracted). The bigger kick lifts K further above the top plate at turn-off, and K then lags the
top plate as ONBL pulls the bottom plate down. With the kick capacitor a parameter, a trial converter run at tt with
3 um in S1 and 3.5 um in S2 came to 1.064 VIN, now set by S3's own drivers, and S1 and S2 still built their rails.
We kept 3.5 um and 4 um, which give each driver about the kick that S3's gets, for margin at the other corners. In the runs at the three corners the row stands at 1.055 to
1.073 VIN in the converter and 1.078 to 1.089 VIN in the wake. Below 1.0 is out of reach for this driver, since its
off state holds K and the top plate at VIN against a gate at VSS, so any coupling at all is over.

## Efficiency at ff_hot

At ff_hot the ratio alone caps the efficiency at 72.7%. The figures here are the converter bench at ff_hot, with
cell_s3 extracted from the drawn cell on. The first cut, all schematic, with the controller from OpenSTA, gave
57.2%. With the leaner controller on transistors (14.6 uW) the converter came to 59.7%, and scaling the kick
capacitors down in S1 and S2 saved 0.2 uW of gate drive for 59.8%. The losses beside the ratio are 15.9 uW of gate
drive, 5.1 uW of comparator and clock and 14.6 uW of controller, so the row needs about 0.6 uW more from any of
them. The controller's fire group (phase and tally registers) and the clock path are the places left to look. One
trial outside the project, the ff_hot converter deck with the core clock buffer halved (sg13g2_buf_2 for
sg13g2_buf_4), stopped on "timestep too small" at 0.55 us with reltol 1e-3 and gave no figure, so the ff_hot run's
margin at that tolerance is thin, and a change there has to be run with reltol 3e-4 as at ss_cold.

## Power-down current at ff_hot

With the controller's static power-down state simulated on the kit's transistors at 85 C (case R3) the power-down
current was 3.13 uA against 2 uA: 1.39 uA was the controller's 201 cells leaking at ff and 85 C, and 1.74 uA the
analog part, most of it the off power switches whose plates sit between the rails (about 400 um of switch width per
macro). The leaner controller, our first attempt, could not fix it, because the kit has one threshold voltage for its
standard cells.

The second attempt switches the controller's core off in power-down. The core (203 cells and 35 flops, now with an
asynchronous reset to its power-down state) sits on its own rail behind a 40 um sg13_hv_pmos header, which is on while
EN or the core's clock_on is high, and a 5.4 pF MIM capacitor on that rail carries the clock-edge current. Only the
header's gate drive, a two-flop reset synchroniser whose clock stops once the core is released, and 14 NMOS clamps
that hold the core's outputs low stay on VIN (cells/power_gate.sp). The core leaves reset at the second rising clock
edge after the header turns on, so the wake takes one clock longer. The figures below are `signoff sim` runs on the
schematic with cell_s3 extracted, except the header's own figures, which come from
`python3 benches/controller_power.py --only header`.

| Figure | Result | Run |
|---|---|---|
| Power-down input current at ff_hot | 1.80 uA (1.74 uA analog, 0.057 uA controller) | powerdown bench |
| Header on-resistance at a 50 mV drop | 435 ohm at tt, 700 ohm at ss_cold, 334 ohm at ff_hot | controller_power.py |
| Header off current, core rail at 0 V | 0.38 nA at ff_hot (an sg13_lv_pmos of the same width leaks 136 nA) | controller_power.py |
| Controller in regulation at tt, from VIN | 9.49 uW, core rail at least 1.148 V | converter bench |
| Controller at ss_cold, one fire in two on two segments | 7.68 uW, core rail at least 1.025 V at 1.08 V | controller_power.py --only regulation --corner ss_cold |
| Converter at tt | VOUT 0.596 V, efficiency 66.1%, ripple 15.0 mV, gate stress 1.063 | converter bench |
| Wake at tt | 1.384 us to within 3%, READY at 2.975 us (1.33 and 2.93 us before) | wake bench |
| No-load quiescent current at tt | 5.49 uA, controller 3.62 uW | quiescent bench |

The row is met, but the replay got slower. The controller replay of the converter bench at tt took 6.67 CPU-minutes
against 2.3 before. With an ideal 5.4 pF capacitor in place of the kit's MIM (a trial, not kept) a replay of one fire
in two at tt took 321 s against 485 s with the MIM, so most of the cost is the MIM model's 55 mohm series node. Without
a capacitor the rail fell to 1.03 V at tt, and the replay of the converter's slice stopped on
'timestep too small' at the clock input buffer, both with the 40 um header and with an 80 um one. We also tried a
gate capacitor in place of the MIM. A thin-oxide sg13_lv_nmos of about 5 pF (80 by 5 um) ran the converter's slice at
tt in 2.77 CPU-minutes with the rail at least 1.146 V, but it leaks about 1.3 uA from the rail at ff_hot, which the
header bench showed as a lower on-current. A thick-oxide sg13_hv_nmos of the same value (240 by 5 um) stopped the
converter bench's replay at tt on 'timestep too small' at the same clock input buffer. The MIM stays until the
replay's time is settled.

## Controller over its budget

On the kit's transistors at tt the controller drew 14.4 uW at 11 fires in 16 on two segments and 5.6 uW at one fire
in 16. The second EN synchroniser stage now clocks only when the two stages differ, the control group's clock enable
stays low in steady regulation, and the phase and tally registers see the comparator only at fires and tally
clears, which brought it to 10.9 uW and 4.8 uW (budgets 5 and 3 uW). Split by group at no load, the decision counter
takes about 1.85 uW, the two clock-gate latches 0.75 uW, the EN synchroniser 0.4 uW, the clock inverter 0.3 uW and
the input pins 0.45 uW, so 3 uW is out of reach while a 4-bit counter runs on every clock.

## Efficiency window missed at 1.28 V

The converter bench at tt and 1.28 V (outside CI) started on two segments, and the controller dropped to one
0.6 us into the run. The 2.5 us window then had to start after that, and with fires every 0.2 us its closing fire
fell 50 ns after the end of the 3.4 us run, so the bench printed no figures. The regulated start now begins with the
segment count that the controller settles on at each corner (one at tt), and the window starts after 0.45 us, so the
closing fire falls inside a 3.25 us run at every corner. The record at 1.28 V was read from that run's waveform.

## Wire loads refused by LVS

The first LVS run of phase_buffer_s3 failed because its schematic held the four cparasitic wire loads of
phase_buffer, which signoff takes as ideal elements that cannot be drawn. A drawn cell's wiring comes from
extraction, so phase_buffer_s3 and nonoverlap lost their wire loads. signoff/stackcap.toml still simulates the
nonoverlap schematic, which is now lighter: its dead time at tt fell from 2.24 to 2.34 ns to 2.06 to 2.14 ns
(`signoff sim signoff/stackcap.toml nonoverlap --corner tt --samples 0`). Its rows still hold, but the shortest dead
time of the 20 mismatch samples at ff_hot fell from 1.71 ns (CI) to 1.55 ns against 1.5 ns (`signoff sim
signoff/stackcap.toml nonoverlap --corner ff_hot,ss_cold`), so the drawn layout, with its longer dead time, should
replace the schematic there soon.

## Supply stripes joined to the tap strips

To take the long supply stubs out of the row, every drain or source stripe on a cluster's body net now runs down
into the tap strip. The first try failed DRC on Metal2 area (M2.d), because those stripes lost the stub that had made
the generator's via pad large enough, and on a Metal1 notch (M1.b). It also failed LVS, where the last stripe of a
cluster ended beyond the tap's Metal1 and stayed open. The stripes now cross the whole tap strip, the tap's Metal1
runs to the cluster's end, and each such stripe and each tap via gets a Metal2 pad.

## Drawn non-overlap generator lengthens the dead time

The first drawing of nonoverlap, one row with a Metal3 track per net and side, put 10.7 fF of wiring on m1, 9.7 fF on
d1 and 22.6 and 28.8 fF on d1b and d2b, where the schematic had estimated 2, 2 and 4 fF. With that layout extracted,
the non-overlap bench at tt gave 3.03 to 3.23 ns of dead time against 2.24 to 2.34 ns on the schematic, and 3.96 to
4.15 ns at ss_cold once the first changes below were in, over the 4 ns row.

The wiring grows with track length, about 0.2 fF per um of track with the largest share to the substrate, so the
fixes shorten the tracks and the stubs. The supply stripes go straight into the tap strips, so no long supply stubs
run beside the signal ones. The lower tracks start right under the tap strips. The timing nodes take the tracks next
to the row, and within each side the devices on m and d sit next to the jumpers between the PMOS and NMOS clusters.
Side 2 is the mirror image of side 1 about the output gates, which makes d1b and d2b run the same distance. Devices
are 0.45 um apart rather than 0.6 um. Wider spacing between tracks (1.5 um) changed no node by more than 0.3 fF and
was not kept.

That left 6.6 to 6.7 fF on m and d and 17 to 19 fF on d1b and d2b, and a dead time of 2.59 to 2.74 ns at tt and 3.74
to 3.93 ns at ss_cold (the extracted netlist in a copy of stackcap.toml outside the project). Over 20 mismatch
samples at ss_cold the longest is 4.06 ns, and 5 samples are over the 4 ns row. We expect the capacitance on d1b and
d2b to matter less than that on m and d, because the rise of the far side's d-node b starts both the turn-off of one
output and the starved turn-on of the other, so its delay cancels from the dead time. The layout stays out of the
whole-converter runs until the mismatch row holds with it. The fix we propose is to let the layout into
signoff/stackcap.toml and shrink the load devices xcm and xcd until the extracted dead time sits in the middle of the
window again, because in our estimate a denser drawing of the loop would still leave several femtofarads on m and d.

The layout now replaces the schematic in signoff/stackcap.toml, with xcm and xcd cut from 2 um to 1.7 um in both
the schematic and the script. With nonoverlap and phase_buffer_s3 extracted, the non-overlap bench gives 2.36 to
2.48 ns at tt, 3.38 to 3.57 ns at ss_cold and 1.79 to 1.92 ns at ff_hot, and over 20 mismatch samples 3.26 to
3.69 ns at ss_cold and 1.75 to 1.96 ns at ff_hot (`signoff sim signoff/stackcap.toml nonoverlap`, one run a corner).

## Drain-source stress at the first boost of a wake

The wake at ff_hot put 97 mV more than VIN across Mk_up of an S1 driver (`signoff sim signoff/stackcap.toml wake
--corner ff_hot`, schematic with cell_s3 extracted). It happens once, when BOOSTB12 falls at the first PRECHARGE
decision. For the half of S1 that is on at that edge, the bottom plate of each driver is lifted onto its reference
while the switch is already on, so Mref, whose gate is the full gate voltage, lifts it within about 0.2 ns. K is held
to the bottom plate only through the weak Mkdown, and lags by about 0.25 V while the top plate rides 1.13 V above the
bottom plate. At an ordinary boosted turn-on K has just been kicked down from VIN and starts above the bottom plate,
so it keeps up.

Mref and Mbon went from 0.6 um to 0.3 um in S1 and S3 (a new bootstrap parameter wr, 0.6 um by default, so S2 keeps
its size). This halves the lift's speed. In one segment's power train at ff_hot with BOOSTB12 falling at an edge (a
bench outside the project), the S1 figure fell from 67 to 14 mV over VIN, and the drive 5 ns into the phase was
unchanged. In the wake at ff_hot the figure went to 70.8 mV with only S1 changed, now at S3's first boost, and to
35.7 mV with S3 changed too (cell_s3 redrawn, DRC and LVS clean). The converter at ff_hot gave 59.83% efficiency and
5.7 mV, as before. The largest gate voltage over the wake rose from 1.078 to 1.081 VIN.

The S3 change was reverted. The CI run of that commit gave the S3 pair 464.75 ohm at ss_cold, over its 450 ohm row,
because the slower lift leaves S3's gates lower early in each phase when the drive is weakest. S3 went back to 0.6 um, which left
the wake at ff_hot at about 70.8 mV over VIN.

S3's lift devices then went to 0.45 um, between the two. The S3 pair passes its row at every corner (434 ohm at
ss_cold, 320 ohm at tt and 287 ohm at ff_hot, `signoff run signoff/stackcap_s3.toml`, cell_s3 redrawn, DRC and LVS
clean). The wake gives 30.8 mV over VIN at ff_hot and 43.4 mV at ss_cold, with the lowest n+ node at -0.292 V at
ss_cold (`signoff sim signoff/stackcap.toml wake` at each corner). The converter at ff_hot stays at 59.998%.

## ONBL kicked above VIN in the drawn S3 phase buffer

With phase_buffer_s3 extracted into the converter at tt, the largest gate voltage rose from 1.063 to 1.098 VIN, at
Mbottom of S3's bottom-switch driver. Its gate ONBL overshot to 1.285 V when ON rose, because the first layout ran the
ON and ONBL tracks side by side (3.9 fF between them against 2.5 fF from ONBL to VSS) and ONBL is held high only by
a 0.8 um PMOS. The schematic had 3 fF of wire load on ONBL, which hid this. ONBL now runs next to VSS below the row
and next to the quiet BOOSTB above it, 1.2 um from its neighbours, which took the coupling to ON down to 1.6 fF, and
the converter at tt is back at 1.0625 VIN (`signoff sim signoff/stackcap.toml converter --corner tt`). The drawn
blocks' wiring also raised the gate-drive loss at tt from 17.6 to 19.5 uW.

## Segment count cycling in SETTLE, found by the model

The first sweeps of the real-number model on the ss_cold block parameters (`python3 benches/model_sim.py regulate`
with the block figures of one `blocks` run at ss_cold) never raised READY at 98 and 100 uA. SETTLE added a segment
on 4 fires in a window of 4 and dropped one on a single fire. Near 100 uA at ss_cold one segment fires on about 9
clocks in 10 and two on fewer than 2 in 4, so the count went back and forth between one and two and never held for
the two windows that READY waits for. The controller bench around the model shows the same with its own typical
parameters at 1.08 V, where a wake at 138 or 150 uA left READY low for 600 clocks. Which loads are hit depends on how
the fires fall into the windows, so the band is narrow and moves.

SETTLE now also ends after its fourth 16-decision block (about 3.2 us), whether or not the count has held. REGULATE's
windows of 16 then settle the count, since their thresholds (more than 12, fewer than 6 fires) leave room after a
count halves or doubles the share of fires. The controller bench wakes at 1.08 V at every 2 uA from 136 to 152 uA
and passes, and the same bench on the former controller misses READY at 138 and 150 uA. A model sweep every 4 uA from
2 to 218 uA at each corner's block parameters raised READY everywhere.

## A free-running fire tally cost more than the counter it replaced

The first leaner controller tallied fires with a ripple counter behind segment 0's phase and took a window's count
as the distance from a snapshot that the control group stored at every window end. Replayed on transistors at tt
(`python3 benches/controller_budget.py`, synthesized netlist, 11 fires in 16 on two segments) it drew 14.5 uW against
9.5 uW for the controller before it, and 5.7 uW against 4.2 uW with one fire in 16. The snapshot clocked the whole
control group (about 30 flops) at every window end and its 4-bit subtractor followed every fire. The tally went
back to a synchronous count in the fire group, cleared at a window end, and the subtractor went with it.

## Hold repair ran out of buffers in the flow

The same netlist stopped the stock flow in CTS with RSZ-0060 (maximum buffer count reached): 46 endpoints had hold
violations after 101 hold buffers. Every register switches on the falling edge, and the EN synchroniser's first
stage and the decision counter's first stage are clocked straight from clk while the rest sit behind clock gates,
so data launched early meets a later capture clock, on top of the 0.5 ns clock uncertainty. The EN synchroniser's
first stage and the decision counter now count on the rising edge, half a clock clear of the gated groups, and
decision i of a window reads i + 1. The flow then inserted 96 hold buffers for 39 endpoints and routed with a hold
slack of 0.05 ns at the fast corner (`bash flow/run.sh`).

## Segments added at a window's opening came too late for a load step

The first fast add brought every segment in once the first six decisions of a window had all fired. The model's step
from 20 to 200 uA at the ss_cold block parameters of one `model` bench run dipped 44.9 mV (VOUT 0.555 V), since a
step in mid-window waits for the next window to open. A run of fires anywhere is now counted by segment 0's falling
phase edges, cleared while the decision is above VREF, and the fourth or fifth fire in a row brings every segment
in: the same step dips 27.8 mV (VOUT 0.572 V), and model sweeps from 20 to 200 uA at four sets of parameters show no
change of the count in steady regulation. The run counter is not free: with it the controller replays at 10.1 uW
(one segment, 11 fires in 16, synthesized netlist) against 8.7 uW without it, because its clear follows the decision
and its result toggles the segment-count logic for the low half of every clock that ends a pair of fires.

## Timing repair hung on a ripple stage behind segment 0's phase

The run counter was first two ripple stages clocked by segment 0's phase, itself a register on the gated fire clock.
With a generated clock on every ripple stage, the stock flow's hold repair after the clock tree ran for 22
CPU-minutes without printing an iteration, and the run was stopped. The same netlist without those two stages got
through in seconds. The counter is now two bits on the fire clock that count the fires on which segment 0's phase
falls, with the same clear and the same result in the model's step at ss_cold (27.8 mV).

## READY never rises at no load

A wake at tt with no load on the present controller (`make wake_noload`, transistors, with cell_s3, nonoverlap and
phase_buffer_s3 extracted, commit 8df7ef1) ran to its 12 us limit with READY low. The precharge ended 1.18 us after
EN, VOUT peaked at 0.648 V and its 16-clock mean ended at 0.637 V, so no S3 fire ever followed the precharge, and
READY waits for one. READY now also rises once 32 decisions in a row after the precharge have found VOUT above VREF,
and the controller's testbench wakes at 0, 1, 2, 20 and 200 uA at 1.08, 1.2 and 1.32 V with READY at most 3 us after
EN (the former controller fails the 0, 1 and 2 uA cases there). The wake bench now reports a READY that never rose
and an output mean that ends outside the band, and goes on to its other figures.

## Ripple stages left out of static timing

The decision counter is a ripple counter, so its stages 1 to 3 are clocked from the stage before and OpenSTA gave
them no clock. check_setup listed their D pins as unconstrained endpoints, beside EN's synchroniser input, and no
path launched from them was timed. flow/constraint.sdc now finds every register clocked through buffers and inverters
from another register's output, and puts a clock generated from the clk port on its clock pin, divided by 2 for
each stage up the chain. Three placements failed first. A generated clock on a register's Q pin, or one whose source
pin was itself clocked by a generated clock, hung OpenSTA (one run was stopped after 10 minutes). One on the inverter
that drives the stage's clock pin made that net a clock net, and since the same net carries the stage before's
toggle to its D pin, the flow could not add hold delay there and the hold slack stayed at -0.34 ns at fast. With the
clocks in place the clock tree builder crashed (signal 11 in TritonCTS), so they are made only once the tree is
built, and the repair that CTS would run follows them (flow/post_cts.tcl).

## Hold repair on the ripple clocks

With both corners loaded in one session, the repair after the clock tree saw hold misses of up to 1.4 ns on the
ripple paths, which neither corner has alone, since a generated clock then takes the slow corner's latency at the
fast one too. It stopped on its buffer cap (RSZ-0060) after 101 hold buffers, so post_cts.tcl raises the cap to 50%.
The routed core went from 357 cells with 91 hold buffers to 410 with 144, and its setup slack at slow from 5.49 to
2.93 ns, while hold at fast is 0.08 ns. flow/sta.tcl times each corner in a session of its own.

## Routed controller draws nearly three times the synthesized one

Replayed from its routed netlist with the SPEF's wiring, the controller drew 27.08 uW at tt in the converter bench
(`signoff sim` of cbbb63a), where the synthesized netlist had drawn 9.59 uW in the same bench, and the efficiency at
200 uA fell to 59.53%. The same 8 clocks of a pattern run (one segment firing on every second decision, tt, replays
outside CI) split the difference as follows.

| Netlist | Cells | Power | Replay CPU |
|---|---|---|---|
| synthesized, no wiring | 211 | 9.20 uW | 64 s |
| routed as the flow stands | 410 | 24.94 uW | 254 s |
| the same without its wiring | 410 | 21.45 uW | 506 s (ran again at reltol 3e-4) |
| routed with a hold uncertainty of 0.1 ns | 296 | 19.89 uW | 127 s |
| and with sg13g2_buf_1 for the clock tree | 298 | 16.53 uW | 117 s |

Most of the rise comes from the flow itself: hold buffers for the 0.5 ns hold uncertainty of the SDC, which also
applies to a register's path back to itself, and a clock tree of sg13g2_buf_4. Both variants kept positive slack in
sign-off timing (setup 8.0 ns, hold 0.07 ns).

Both are now in the flow: the hold uncertainty is 0.1 ns on top of the propagated clocks and the 5% derate, with
setup keeping 0.5 ns, and the clock tree is built of sg13g2_buf_1. On the controller with READY at any load the flow
then inserted 40 hold buffers (124 at 0.5 ns) and timed at 7.66 ns of setup and 0.07 ns of hold slack. That routed
core of 379 cells still drew 12.7 uW with no load in the quiescent bench at tt (`signoff sim` at 2e22d00, its two
half-windows 18% apart), a quiescent current of 13.0 uA against the 10 uA row that the synthesized netlist meets.
The rows therefore went back to the synthesized netlist's replay, and the routed replay stays open on
signoff/pending until the routed core's free-running part is brought down.

## Light-load state kept at full load

The first light-load state left only on the run of fires that brings every segment in (the fourth or fifth fire in
a row). In the controller's testbench, on the model's typical parameters, a step from 20 to 200 uA then left the
controller in the light-load state for good: one segment carries 200 uA there on about 59% of the clocks, and its
fires come in runs of two or three, so the decision counter stayed stopped with VOUT still regulated. The state now
also ends on the third or fourth fire in a row, which the same step reaches 15 clocks after it, and the testbench
checks the exit within 40 clocks and the lowest VOUT of the step.

## Replay stopped on the light-load entry

The first light-load state held the decision counter in its asynchronous clear. A transistor replay of the
synthesized controller whose first falling edge entered the state (the control registers switching together with
the counter's clear) stopped on 'timestep too small' in the replay's clock driver at tt, at every tolerance and
integration method tried, and ran through only with a largest step of 0.2 ns (114 CPU-seconds for 4 clocks). It hit
both the model's light-load block replays and the quiescent bench. The counter now holds its count through its D
input (it is at 0 where the state is entered), so the entry is an ordinary edge of the control registers, and the
same replay runs through at the bench's tolerance.

## Replay out of step with the run at light load

A replay rebuilds the controller's state from a wake preamble and the 16 clocks of the run before its slice. The
light-load state needs two settled windows and a sparse one, so the replay of the 20 uA converter run started with
the state clear while the co-simulated RTL had been in it since 0.9 us, and read 6.2 uW where the light-load state
takes about 2.5 uW. The replay now reads the RTL's state at its splice from the run's VCD, and for a run in the
light-load state its preamble adds a window of decisions above VREF that enters it too. The bench prints the state
of the run and of the replay where the transistors start.
## CI over its CPU budget

The CI run of 872c573 took 212.4 CPU-minutes against a budget of 180. Most of the cuts kept every figure (see
Simulation time in the README), but two attempts did not work as first written.

A larger largest step in the non-overlap deck (60, 80, 100 and 200 ps against 40 ps, `ngspice` on the deck that
`signoff sim` wrote at tt, commit 5c50b70) cut its CPU time from 24 s to between 20 and 11 s, but moved some dead
times by up to 0.025, 0.037, 0.029 and 0.039 ns, since the dead time is an integral of two threshold tests between
timepoints. That is more than the 0.02 ns we allow, so the deck keeps 40 ps.

The first comparator deck with coarse and fine ramps stopped on an unknown vector at every corner, because a vector
that `let` makes after an analysis belongs to that analysis's plot and is gone after the next `tran`. Every vector
that must outlive a pass of the ramps is now made before the first analysis.

## No-load output read from the bench's start

The quiescent bench's output mean read 0.638 V at tt in every run, to five digits, whatever the controller. Its
regulated start put each S3 flying capacitor at (VIN - V2)/2, the mean of its two positions, while a capacitor is
settled in its position a few nanoseconds after every toggle (VOUT - V2 for cell a, VIN - VOUT for cell b). The
first nanoseconds then pushed about 20 mV into VOUT before any fire, and the one fire that followed added a packet,
so with no load the mean read the bench's start and not the loop. The start now puts each capacitor settled in its
position. The same bench then reads 0.622 V at tt (`signoff sim` at c2b781e), and the converter at ss_cold still
gives 65.80% against 65.90% from the former start.

## A run of fires brought every segment in during steady regulation

A wake at 200 uA into 1 nF that ran on into regulation was reported with runs of four or five fires well after
READY, each of which made the fast add bring all four segments in. The fires that followed moved four packets, and
the ripple over the last 3.5 us read 53 mV at tt and 59 mV at ff_hot, with a wake of 6.32 us at ff_hot. Our benches
could not show it, since the converter run starts regulated and measures 2.5 us, and the wake run stopped 16 clocks
after READY. The wake run now goes on 5 us after READY, with rows on its ripple and output mean there, and the
wake-time row then needs the 16-clock mean to stay in the band for those 5 us. The controller's run of fires now adds
one segment at the fourth or fifth fire and one more every second fire while the run lasts. A new testbench case
dips VOUT by 40 mV at 200 uA, which one segment recovers over several fires: the former controller brought four
segments in there and this one brings two, shed again within two windows. The model's step at the ss_cold block
parameters of one `model` bench run keeps its 28.1 mV dip and overshoots 15.9 mV on the way down against 22.0 mV.

The report's runs were not reproduced here. Wakes run on 5 us past READY (the bench of this change in its first form,
started from the operating point with EN low, on the code of ef8e9b9 and on this controller) had runs of at most three
fires at tt and single fires at ff_hot, with a 3 kohm load and also with a 200 uA sink and VREF through 1 kohm at
tt, so the fast add never fired, and a fire after a pause lifted VOUT by 3.7 mV net against 3.2 mV for a fire in a
run at tt.

## The operating point with EN low is not the state a power-down leaves

The first form of that bench started from ngspice's operating point with EN low. At ff_hot every bootstrap driver
came out of it with its gate at 0.9 to 1.25 V and K low, so the held S3 conducted 0.3 mA from VIN into VOUT, VOUT
stood at 0.77 V and S3 never fired in the 5 us after READY. K and the gate form a latch that its own devices hold,
and the operating point may pick either state: at tt some drivers came out on and others off. A power-up with EN low
(VIN ramped over 0.5 us from a discharged macro at ff_hot) left every driver off, with K at VIN and the gate at
VSS, and the discharged start of the wake bench reaches the same state within 50 ns. A .nodeset on K did not move the
operating point. Holding K at VIN through it (.ic without uic) gave drivers off and a regulating wake at tt and
ff_hot (ripple 14.9 and 20.5 mV), but at ss_cold that operating point did not converge (gmin and source stepping
failed with Sparse and with KLU, with K alone held and with K, the top plate and the gate held). The wake bench
therefore keeps its discharged start, which holds the regulation rows as well. The rest of that operating point is a
state that a long power-down does reach: each flying capacitor's plates sit where leakage takes them (at tt S1's at
1.19 and 0.02 V, S3's at 0.85 and 0.00 V, against 0.12 and 0.29 V on both plates in the discharged start at 0.29
us). From it S3's first toggles put 1.25 VIN across a gate oxide in cell a and took its bottom plate to -0.49 V at
tt (1.24 VIN and -0.54 V at ff_hot). The later entry 'A wake from power-down kicked K below VSS' closes that finding.

## The stock flow stopped in OpenSTA on the clock-gate latches

CI on the commit after 056dce5 stopped 28 s in: OpenROAD aborted in clock tree synthesis on a failed assertion
(an index past the end of a vector) in CheckCrpr::findCrpr, called from Latches::latchBorrowInfo as it timed the
clock-gate latches. Run here on a copy of the same sources, the flow stopped at the same assertion in global routing
with one thread (twice), in clock tree synthesis or the final report with two, and in the final report with eight
once; the run of 056dce5 in CI here had gone through. Clock reconvergence pessimism removal is now off in every
stage (flow/load.tcl, which each stage sources as it loads the design, and flow/constraint.sdc for the project's own
timing runs). With it off the flow went through five times in a row here, with two threads three times, one and
eight once each, and the timing checks keep the early and late derates on the common clock path, which is stricter.

## A wake from power-down kicked K below VSS

A report had a wake from the operating point with EN low put 1.84 V (1.54 VIN) across the cascode of K in S3's
mid_n driver at tt, with K at -0.64 V. A copy of the wake deck here, started from that operating point at tt and run
for 2 us by hand, gave the same: several drivers came out of the operating point in the second state of the K and
gate latch (K at 0.03 V, the gate at 1.08 V on its top plate), and the first fall of ONB kicked those K nodes to -0.64
V, with 1.53 VIN across a gate oxide and 464 mV of VDS above VIN. The same operating point held the flying
capacitors charged by leakage (1.17 V across S1's, 0.85 V across S3's), which alone gave 1.24 VIN and -0.48 V on
S3's bottom plate once the K kick was gone. The wake bench, which starts with every node at 0 V, reaches neither.

The driver now has one DC state with the phase off: an NMOS from VIN to K, gated by ONB, lifts K far enough that
Mgate pulls the gate down, and Mkup then takes K to the top plate. Two forms came first. A gate pull-down held by
ONBL through a cascode removed the kick, but the node between its two devices follows the gate up in each on phase,
and drawn in cell_s3 it took the S3 pair to 472 ohm at ss_cold (434 before, 450 allowed). The K lift gated by ONBL
meets the kick for the two gate delays from ONB's fall to ONBL's, and cost 10 ohm there; gated by ONB it is off
before K moves, and the pair measures 442.7 ohm. A weak NMOS across each flying capacitor, gated by the stage's
BOOSTB, now empties it while the stage is unboosted, as in power-down, and is off in regulation. A first form, a
stack of two gated by ONBL1 and ONBL2, left its middle node floating, and in the schematic cells, whose devices have
no junctions, channel charge took that node to 7.6 V at S1's first toggles. At 4 um long, the single device's channel
coupled the plates' first jumps into BOOSTB3, which overshot VIN by 70 mV at ff_hot, and the unboost device under
it read 1.087 VIN in the wake (CI run of the first form of this change); at 1 um the power-down input current rose
to 1.999 uA at ff_hot (2 allowed), since emptied plates let the top switches leak. At 2 um it is 1.963 uA, and the
unboost device reads 1.066 VIN at that edge (a hand run of the wake deck to 1 us at ff_hot).

ngspice's operating point with EN low did not converge at ss_cold (gmin stepping, source stepping and its transient
operating point all failed); a shunt of 1 Tohm from every node to ground let dynamic gmin stepping converge at every
corner in a few seconds. The new wake_powerdown bench starts there and runs to 16 clocks after READY at every corner.
At tt (signoff sim of that bench, extracted drawn blocks) it starts with K at VIN in every driver and at most 68 mV
across a flying capacitor, and the wake keeps n+ nodes above -0.261 V and VDS within 46.6 mV of VIN; the largest gate
voltage is 1.093 VIN, at Mgate of S1's mid_n driver, from the turn-off lag that gate_oxide records. At ss_cold and
ff_hot (the same bench) the lowest n+ nodes are -0.298 and -0.253 V, the gate voltages 1.085 and 1.076 VIN, and VDS
reaches 50.54 and 30.07 mV above VIN; the 50.54 mV at ss_cold, 0.54 mV past the own row, comes from the reset node of
S1's top-switch drive at S1's first toggle and is listed on signoff/pending.

## The drawn S3 drivers lost K at turn-on with fast MOS and MIM at its low end

A report had one segment with the drawn cell_s3 deliver -1.75 uA at ff, 85 C, 1.32 V with MIM at cap bcs (the
schematic cell: 369 uA): S3's gates were not lifted. The crossings script took its blocks from the schematics only, so
it never met the drawn cell there. With the drawn blocks extracted (crossings script, now its default), one segment
gave 40.6 uA at that crossing against 100 needed, and the S3 pair bench 2276 ohm with the gates 0.02 to 0.25 VIN above
their references; the other four crossings held.

The waveform of S3's mid_p driver showed the cause. ONB kicked K from 1.32 V to 0.51 V, and within a nanosecond
Mkup, whose gate is the still low gate node, pulled K back to 0.74 V. Mgate stayed on, so the top-plate switch and
Mgate together joined the bootstrap capacitor's plates through the gate node, and the gate rose with the bottom
plate instead of above it. The drawn K wiring (about 10 fF, and 8 fF on the cascode's inner node) and MIM at its low
end make the kick smallest, and fast MOS at 85 C makes Mkup strongest.

Three forms were tried on the extracted cell in the S3 pair bench, each also judged by its largest gate voltage
(which the gate_oxide row records). Mkup at 0.3 um long lifted the gates at every crossing and took the pair to 408
ohm at ss_cold, but K then lagged the falling top plate at turn-off, and the largest gate voltage at tt rose from
1.089 to 1.150 VIN (1.126 at 0.2 um). An 8 um kick capacitor worked too (352 ohm at the crossing), with 1.160 VIN
at tt and more load on ONB. Mkdown, the path from P through the cascode to the bottom plate, acts only while P is
high, so it pulls K down beside the kick and is already off at turn-off. From 0.5 to 0.2 um long it lifts the gates
at every crossing, at 1.082 VIN at tt; at 0.13 um the pair read 446.4 ohm at ss_cold, at 0.2 and 0.3 um 435.7 and
435.5, and 0.2 um kept the gates 0.70 VIN up at the crossing with 10 fF added to each K, where 0.3 um fell to 0.59.
S3's Mkdown is now 0.2 um long in the schematic and the layout; S1 and S2 keep 0.5 um. stackcap_s3 passes (DRC, LVS,
the pair at 320.4 / 434.8 / 287.4 ohm at tt / ss_cold / ff_hot), and the crossings table in doc/crossings.md is the
script's run on this cell.
