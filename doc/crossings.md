# Crossings

The three locked corners pair slow silicon with cold and the low supply, and fast silicon with heat and the high
supply, and each extreme takes the passives that are worst for the figures it exists for. A block can still fail
where those pairings break, so we run each block's shortest bench at four crossings as well, outside CI, with tt
beside them as the reference.

| Crossing | Process | Temperature | VIN | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 27 C | 1.20 V | typ | typ |
| ss_cold_1v32 | ss | -20 C | 1.32 V | wcs | bcs |
| ff_hot_1v08 | ff | 85 C | 1.08 V | bcs | wcs |
| ss_cold_passives | ss | -20 C | 1.08 V | bcs | wcs |
| ff_hot_passives | ff | 85 C | 1.32 V | wcs | bcs |

The HBT section stays with its locked corner (no HBT is used). `python3 benches/crossings.py -j 6` writes each run's
header from the kit's model libraries with the same sections that signoff uses for a locked corner, runs ngspice on
one thread in a folder of its own under build/crossings, and collects the figures. The three drawn blocks (cell_s3,
the non-overlap generator and phase_buffer_s3) come from their extracted layouts, as in signoff's own runs: `make
layout` draws them, and the script extracts them with `signoff extract` before it runs. `--schematic` takes every
block from its schematic instead, into build/crossings/schematic. The bootstrap and segment benches get their stress
figures from benches/stress.py, which reads the waveform that the deck wrote. At tt the script's header gives the
same figures as `signoff sim` on the same bench.

## Benches and rows

| Block | Bench | Judged at a crossing |
|---|---|---|
| Non-overlap generator | benches/nonoverlap.sp | dead time 1.5 to 4 ns, overlap 0 |
| Comparator | benches/comparator.sp | decision at 1 mV within 15 ns |
| Bootstrap driver | benches/bootstrap.sp | gate at least 0.5 VIN above its reference, gate stress at most 1.0 VIN, no n+ node below -0.3 V |
| S3 pair, drawn | benches/s3_pair.sp | at most 450 ohm, each of cell a's three gates on average at least 0.5 VIN above its reference while its phase is high |
| One segment's power train | benches/segment.sp | at least 100 uA into the output held at 0.6 V, gate stress at most 1.0 VIN, no n+ node below -0.3 V |

The bootstrap bench is one S3 driver (mid_p, reference at 0.6 V) on an 11 um switch, at the sizes of cell_s3, fed
from S3's phase buffer, which also carries the top switch's divider and two more K-node kicks as in a segment. The
driver has no layout of its own, so it is the schematic one with its estimated wire loads; its drawn form runs inside
cell_s3 in the S3 pair and segment benches. P comes from the kit NOR3 that drives P1 in the non-overlap generator,
and the switch's drain swings between VIN and the reference as S3's P plate does. Its stress covers the driver and
the switch from the second cycle on.

The S3 pair bench is the one that stackcap_s3 signs off (the two drawn cells of one segment in antiphase, VIN and V2
from sources, 100 uA out), here with the drive of each of cell a's three bootstrap drivers printed beside the
resistance.

The segment bench runs one segment at the full 20 MHz rate with every stage enabled and boosted, from the levels of a
regulated start. The output has 1 nF and a 100 uA load and is held near 0.6 V by a source through 1 kilohm, so a
segment that carries its share delivers at least 100 uA. Means are taken over the second microsecond, and the stress
covers every power switch and driver transistor from 100 ns on, after the first two clocks have put the approximate
start right.

## Results

The table below is the one that `python3 benches/crossings.py -j 6` printed on the committed cells, with the three
drawn blocks extracted, all 25 runs on one thread each.

| Block | Crossing | Rows judged | Other figures | Result |
|---|---|---|---|---|
| nonoverlap | tt | dead_min_ns 2.356, dead_max_ns 2.482, overlap_ns 0 | edge_max_ns 0.8461, iq_run_ua 5.614 | met |
| nonoverlap | ss_cold_1v32 | dead_min_ns 2.138, dead_max_ns 2.247, overlap_ns 0 | edge_max_ns 0.797, iq_run_ua 5.907 | met |
| nonoverlap | ff_hot_1v08 | dead_min_ns 2.48, dead_max_ns 2.635, overlap_ns 0 | edge_max_ns 0.8506, iq_run_ua 5.401 | met |
| nonoverlap | ss_cold_passives | dead_min_ns 3.4, dead_max_ns 3.591, overlap_ns 0 | edge_max_ns 1.298, iq_run_ua 4.925 | met |
| nonoverlap | ff_hot_passives | dead_min_ns 1.791, dead_max_ns 1.91, overlap_ns 0 | edge_max_ns 0.6363, iq_run_ua 6.606 | met |
| comparator | tt | t_decide_ns 3.3 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.421 | met |
| comparator | ss_cold_1v32 | t_decide_ns 3.28 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.274 | met |
| comparator | ff_hot_1v08 | t_decide_ns 3.56 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.679 | met |
| comparator | ss_cold_passives | t_decide_ns 4.52 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.102 | met |
| comparator | ff_hot_passives | t_decide_ns 2.94 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.98 | met |
| bootstrap | tt | gate_on_over_vin 0.8763, gate_stress_ratio 1.179, n_node_min -0.1047 | gate_on_v 1.052, idriver_ua 4.241 | miss: gate_stress_ratio = 1.1786 |
| bootstrap | ss_cold_1v32 | gate_on_over_vin 0.8705, gate_stress_ratio 1.148, n_node_min -0.0991 | gate_on_v 1.149, idriver_ua 4.478 | miss: gate_stress_ratio = 1.1477 |
| bootstrap | ff_hot_1v08 | gate_on_over_vin 0.8766, gate_stress_ratio 1.198, n_node_min -0.1062 | gate_on_v 0.9467, idriver_ua 4.054 | miss: gate_stress_ratio = 1.1983 |
| bootstrap | ss_cold_passives | gate_on_over_vin 0.7909, gate_stress_ratio 1.162, n_node_min -0.0922 | gate_on_v 0.8542, idriver_ua 3.783 | miss: gate_stress_ratio = 1.1619 |
| bootstrap | ff_hot_passives | gate_on_over_vin 0.8633, gate_stress_ratio 1.119, n_node_min -0.1142 | gate_on_v 1.14, idriver_ua 4.897 | miss: gate_stress_ratio = 1.1187 |
| s3_pair | tt | rout_ohm 320.4, gate_on_over_vin 0.7392 | midn_on_over_vin 0.7545, midp_on_over_vin 0.7392, bot_on_over_vin 0.8215, vout_mean 0.718 | met |
| s3_pair | ss_cold_1v32 | rout_ohm 354.3, gate_on_over_vin 0.7071 | midn_on_over_vin 0.7253, midp_on_over_vin 0.7071, bot_on_over_vin 0.8061, vout_mean 0.7896 | met |
| s3_pair | ff_hot_1v08 | rout_ohm 294.1, gate_on_over_vin 0.7655 | midn_on_over_vin 0.7801, midp_on_over_vin 0.7655, bot_on_over_vin 0.8294, vout_mean 0.6456 | met |
| s3_pair | ss_cold_passives | rout_ohm 361.2, gate_on_over_vin 0.6458 | midn_on_over_vin 0.6514, midp_on_over_vin 0.6458, bot_on_over_vin 0.8135, vout_mean 0.6389 | met |
| s3_pair | ff_hot_passives | rout_ohm 348.5, gate_on_over_vin 0.753 | midn_on_over_vin 0.7729, midp_on_over_vin 0.753, bot_on_over_vin 0.7979, vout_mean 0.7901 | met |
| segment | tt | iout_ua 187.5, gate_stress_ratio 1.078, n_node_min -0.2255 | vout_mean 0.6875, v1_over_vin 0.4702, v2_over_vin 0.209, iin_ua 166.3, logic_stress_ratio 1.072 | miss: gate_stress_ratio = 1.0784 |
| segment | ss_cold_1v32 | iout_ua 241.7, gate_stress_ratio 1.07, n_node_min -0.289 | vout_mean 0.7417, v1_over_vin 0.4649, v2_over_vin 0.2023, iin_ua 203.8, logic_stress_ratio 1.075 | miss: gate_stress_ratio = 1.0697 |
| segment | ff_hot_1v08 | iout_ua 131.1, gate_stress_ratio 1.081, n_node_min -0.1606 | vout_mean 0.6311, v1_over_vin 0.4758, v2_over_vin 0.216, iin_ua 128.5, logic_stress_ratio 1.066 | miss: gate_stress_ratio = 1.0807 |
| segment | ss_cold_passives | iout_ua 113.3, gate_stress_ratio 1.103, n_node_min -0.2658 | vout_mean 0.6133, v1_over_vin 0.4723, v2_over_vin 0.2138, iin_ua 113.8, logic_stress_ratio 1.088 | miss: gate_stress_ratio = 1.1028 |
| segment | ff_hot_passives | iout_ua 244.2, gate_stress_ratio 1.044, n_node_min -0.1753 | vout_mean 0.7442, v1_over_vin 0.4646, v2_over_vin 0.1987, iin_ua 210.7, logic_stress_ratio 1.057 | miss: gate_stress_ratio = 1.0437 |

The 25 runs took 46.5 CPU-minutes in all: a segment run about 5.5 CPU-minutes, an S3 pair run about 2, a bootstrap
run 0.4, and a non-overlap or comparator run about half a minute.

## What the table shows

Every block works at every crossing. The non-overlap generator and the comparator meet their rows everywhere. The
dead time is shortest at ff_hot_passives (1.79 ns) and longest at ss_cold_passives (3.59 ns), close to the locked
corner each comes from. At ss_cold_1v32 the bench's operating point once failed on NaN, and the bench now starts from
zero, as the design failures record tells under "Non-overlap operating point at ss, -20 C and 1.32 V". The
comparator decides within 4.52 ns at worst (ss_cold_passives). Its offset here is the nominal one, since the
crossings run no mismatch.

The drawn S3 pair stays between 294 and 361 ohm, and its weakest gate sits 0.65 to 0.77 VIN above its reference.
One segment delivers 113 to 244 uA into the output held near 0.6 V, least at ss_cold_passives, and the lone
bootstrap driver lifts its gate 0.79 to 0.88 VIN above its reference. The case that failed before, fast MOS at 85 C
and 1.32 V with MIM at its low end (ff_hot_passives), stays in the table as a row of its own; the design failures
record tells what failed there and what changed.

What is still missed everywhere is the gate stress. A segment's largest gate voltage is 1.04 to 1.10 VIN, and the
lone driver's 1.12 to 1.20 VIN. It sits at Mgate, between the kicked K node and the bottom plate while the top
plate falls at turn-off, everywhere but in the segment at ff_hot_passives, where it is at the bottom-plate pull-down
(Mbottom) of S3's bottom-switch driver. That is the open gate_oxide row, listed on signoff/pending with its attempts. No n+ node goes
below -0.3 V at any crossing once the segment's start-up has settled (lowest -0.289 V at ss_cold_1v32).
