# Sizing of the power train

## Conversion

Each stage is a pair of 2:1 cells in antiphase that hold their middle node halfway between their top and bottom
terminals. S1 sits between VIN and VSS (V1 = VIN/2), S2 between V1 and VSS (V2 = VIN/4) and S3 between VIN and V2,
so VOUT = 5/8 VIN with no load: 0.675 V at 1.08 V, which leaves 75 mV over the 0.6 V target, and 0.825 V at 1.32 V,
which caps the efficiency there at 72.7%.

Each cell has four switches and one flying capacitor. Stage k carries b_k IOUT with b = (1/4, 1/2, 1). With f_sw
the switching frequency (half the 20 MHz toggle rate at full firing), C_k the flying capacitance of stage k summed over
both cells of all four segments, and R_k the on-resistance of each switch of stage k in one segment:

    R_SSL = sum_k b_k^2 / (4 C_k f_sw)        = 0.766 / (C_total f_sw)  when C_k is proportional to b_k
    R_FSL = sum_k b_k^2 R_k / 4               (four segments in parallel)
    R_out ~ sqrt(R_SSL^2 + R_FSL^2)

The sizing forms of "A Fully Integrated, Automatically Generated DC-DC Converter Maintaining >75% Efficiency From
398 K Down to 23 K" (section II-B, the optimal drop dV_opt = N VIN sqrt(C_EFF/C_FLY), and section II-C, the optimal
switch resistance R_SW,OPT = (VIN/I_LOAD) sqrt(k f_CLK)) are what we balanced against. With bottom-plate parasitics
near 1% of the flying capacitance and N = 3, dV_opt is about 0.36 V at 1.2 V, far more than the 75 mV of headroom
that 1.08 V leaves. The headroom, not the loss optimum, therefore sets the flying capacitance, and the switches are
sized so that R_FSL stays well under R_SSL.

## Device data

From `signoff sim signoff/stackcap.toml devices --corner CORNER` (benches/devices.sp, schematic, L = 0.13 um).
The floating switches see a bootstrapped drive of about 0.9 VIN with their source at 0.3 to 0.75 V and their body at
VSS, so their figure is the raised-source one.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| NMOS on-resistance x width, VGS = VIN, source at VSS (ohm um) | 648 | 781 | 654 |
| NMOS, VGS = 0.9 VIN, source at VSS (ohm um) | 767 | 1017 | 728 |
| NMOS, VGS = 0.9 VIN, source at 0.6 V (ohm um) | 903 | 1307 | 799 |
| NMOS, VGS = 0.9 VIN, source at 0.75 V (ohm um) | 938 | 1386 | 817 |
| PMOS, VGS = -VIN (ohm um) | 2081 | 2716 | 1586 |
| NMOS gate capacitance, 0 to VIN (fF/um) | 1.48 | 1.39 | 1.59 |
| PMOS gate capacitance (fF/um) | 1.34 | 1.24 | 1.43 |
| NMOS drain capacitance, 0 to VIN (fF/um) | 0.65 | 0.66 | 0.68 |
| NMOS off-current, VDS = VIN (pA/um) | 45 | 0.2 | 2831 |
| PMOS off-current (pA/um) | 37 | 0.2 | 3397 |

## Chosen sizes

| Stage | Flying capacitor a cell | Units of 5 pF | Total, 4 segments x 2 cells | Switches (W, L = 0.13 um) | Bootstrap capacitor | Kick capacitor |
|---|---|---|---|---|---|---|
| S1 | 10 pF | 2 | 80 pF | PMOS 6.5 um to VIN, NMOS 2 um to VSS, floating NMOS 2.8 um | 82 fF (7.4 um square) | 3.5 um square |
| S2 | 20 pF | 4 | 160 pF | NMOS 4 um to VSS, floating NMOS 5.5 um | 78 fF (7.2 um square) | 4 um square |
| S3 | 40 pF | 8 | 320 pF | PMOS 26 um (4 fingers) to VIN, floating NMOS 11 um (2 fingers) | 294 fF (14 um square) | 6 um square |

The switches were first sized for a drive of VIN and grew when the drive came down to about 0.85 VIN (rail switches
through capacitive dividers, floating ones through bootstrap capacitors of about five times their load). S3's
bootstrap and kick capacitors grew once the cell was drawn, because its gate, top-plate and K wiring add 8 to 14 fF
each. Each segment's V1 and V2 also carry a 2 pF MIM hold capacitor.

The unit capacitor is a cap_cmim of 57.74 um square (5.0 pF at 1.5 fF/um^2, 4.5 pF at the cap_bcs corner).

At ss_cold, with the flying capacitance at its low end (cap bcs, 0.9 of nominal) and all four segments firing at the
full rate, R_SSL = 0.766 / (504 pF x 10 MHz) = 152 ohm and R_FSL = 9 + 16 + 37 = 62 ohm, so R_out is about 164 ohm.
At 200 uA that is 33 mV of drop from the 675 mV no-load level, and the output can reach about 0.64 V. The budget is
190 ohm, half of the 375 ohm that the headroom allows.

A bootstrap capacitor shares its charge with the switch gate and with the parasitics of its top plate (the n-wells of
three small PMOS devices and the wiring). We made it about five times that load. The smallest on-state VGS of a
floating switch over the converter runs (switch_on_vgs_min, which includes the first nanoseconds of each on phase)
is 0.91 V at tt, 0.60 V at ss_cold and 1.01 V at ff_hot (converter bench in CI, schematic with cell_s3 extracted).

## Gate drive and dead time

Each phase of a stage pair is driven by one `phase_buffer`, whose outputs come one inverter apart: ONB first, then
ON, then ONBL, with BON (the boost enable) after ONBL. At turn-off ONB kicks the driver's node K up through the kick
capacitor, which opens the top-plate switch and closes a switch from the gate to the bottom plate, so the power
switch opens at once. ONBL then pulls the bottom plate to VSS and the gate follows it, never below it. At turn-on ONB
kicks K down, the top-plate switch lifts the gate, and BON puts the bottom plate onto the reference once the gate is
up. K is kicked against the PMOS that holds it at the top plate while the gate is low (Mkup), helped by a path from
P to the bottom plate (Mkdown, 0.3 um wide). Mkdown is 0.5 um long in S1 and S2 and 0.2 um in S3, where the drawn K
wiring leaves the kick smallest: at 0.5 um the drawn S3 drivers lost K to Mkup with fast MOS at 85 C and MIM at its
low end. At 0.2 um the gates still rose 0.70 VIN above their references at that crossing with 10 fF added to each
K (s3_pair bench on the extracted cell with 0.2 um set in its netlist, one run outside CI). P has fallen before turn-off, so Mkdown plays no part in the upward kick. While the phase is off, a small NMOS gated by ONB lifts K from VIN, so that the driver's only DC state is off,
with the gate at its bottom plate and K at its top plate; ONB turns it off as it kicks K down. Rail switches are
driven through a capacitor from ONB or ON with a reset stack that holds the gate at its rail while the switch is
off. A weak NMOS (0.3/2 um) across each flying capacitor, gated by the stage's BOOSTB, empties it while the stage is
unboosted, so a long power-down leaves the capacitors empty rather than charged by the switches' leakage; it is off
in regulation. The non-overlap generator gives 1.7 to 3.4 ns of dead time across the corners, crossings
and mismatch samples it was run at (benches/nonoverlap.sp), with current-starved inverters whose starving gates sit
at the rails.

## Drawn blocks

Three blocks are drawn in Magic from the kit's device generators: cell_s3 (layout/cell_s3.tcl), the non-overlap
generator (layout/nonoverlap.tcl) and the S3 phase buffer (layout/phase_buffer_s3.tcl). `make layout` writes their
GDS into build/layout, and `signoff run signoff/stackcap_s3.toml` checks DRC and LVS on all three and runs the S3
pair bench on their extracted netlists. The whole-converter configuration (signoff/stackcap.toml) takes all three
from their layouts.

| Cell | Area | Extracted wiring capacitance | Devices |
|---|---|---|---|
| cell_s3 | 42,298 um^2 | 715 fF | 8 MIM units, 4 switches, 3 bootstrap drivers, top drive |
| nonoverlap | 7,191 um^2 | 363 fF | 70 MOS, the kit's standard cells of the schematic drawn as their transistors |
| phase_buffer_s3 | 463 um^2 | 40 fF | 10 MOS |

Area and wiring are signoff's figures (area_um2, wiring_fF) from the stackcap_s3 run in the CI run of commit 2474c16. The two small blocks share the
helpers in layout/row.tcl. Each is one row of PMOS and NMOS clusters over their tap strips. Every net has a Metal3
track above the row for its gates and one below for its drains and sources, and a Metal4 jumper joins the two where
a net has both. Supply stripes run straight into the tap strips, and the VIN and VSS tracks run the full width as
rails. Every port is labelled on its Metal3 track.

![nonoverlap layout](nonoverlap_layout.png)

![phase_buffer_s3 layout](phase_buffer_s3_layout.png)

The pictures are made by `klayout -zz -rd cell=CELL -r layout/plot_layout.py` after `make layout`.

phase_buffer has one size per stage (wonb of 1.2, 2 and 6 um), and a drawn cell has one. The S3 size is therefore a
cell of its own, phase_buffer_s3, with the devices of phase_buffer at wonb=6u. segment.sp and s3_pair.sp use it, and
the S1 and S2 buffers stay on the parameterised schematic until they are drawn.

The two sides of the non-overlap loop are drawn by the same procedure, every device in the same orientation. Side 2
is the mirror image of side 1 about the output gates, so the cross-coupled nodes d1b and d2b run the same distance
(their tracks sit at different heights, hence the 2 fF between them). The inner nodes of both sides share one track
each. The extracted wiring of the timing nodes is:

| Node | Side 1 | Side 2 | Schematic estimate before drawing |
|---|---|---|---|
| m (starved fall) | 6.6 fF | 6.7 fF | 2 fF |
| d (starved rise) | 6.6 fF | 6.7 fF | 2 fF |
| d1b, d2b (cross-coupled) | 16.8 fF | 18.9 fF | 4 fF |

The dead time grows with that wiring. The non-overlap bench (benches/nonoverlap.sp) gives:

| Netlist of nonoverlap | tt | ss_cold | ff_hot | 20 mismatch samples |
|---|---|---|---|---|
| Schematic with its former wire loads, before drawing | 2.24 to 2.34 ns | 3.13 to 3.31 ns | 1.75 to 1.84 ns | 3.39 ns longest, 1.71 ns shortest |
| Schematic without wire loads | 2.06 to 2.14 ns | 2.90 to 3.06 ns | 1.59 to 1.70 ns | 3.14 ns longest, 1.55 ns shortest |
| Extracted layout, load devices at 2 um | 2.59 to 2.74 ns | 3.74 to 3.93 ns | 2.00 to 2.13 ns | **4.06 ns** longest (5 samples over 4 ns), 1.93 ns shortest |
| Extracted layout, load devices at 1.7 um (now) | 2.36 to 2.48 ns | 3.38 to 3.57 ns | 1.79 to 1.92 ns | 3.69 ns longest, 1.75 ns shortest |

The first line is a `signoff sim` run at tt and the CI run at the other two corners. The other lines are `signoff
sim` runs of stackcap.toml's nonoverlap bench, the last one before the load devices xcm and xcd were cut from 2 um
to 1.7 um. The mismatch samples are taken at ss_cold for the longest and ff_hot for the shortest dead time, as the
rows do. The whole converter runs on the last line's netlist (doc/failures.md keeps the steps).

The S3 pair's output resistance moves little. With cell_s3 extracted and the other two blocks from their
schematics it was 319.1 ohm at tt, 410.8 ohm at ss_cold and 286.8 ohm at ff_hot. With all three extracted it is
319.7, 420.4 and 287.0 ohm, against the 450 ohm row. ss_cold is also where the extracted dead time grew most. With
S3's lift devices at 0.45 um (doc/failures.md) it is 320, 434 and 287 ohm (`signoff run signoff/stackcap_s3.toml`).
