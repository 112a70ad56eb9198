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

The HBT section stays with its locked corner (no HBT is used). `python3 benches/crossings.py -j 2` writes each run's
header from the kit's model libraries with the same sections that signoff uses for a locked corner, runs ngspice on
one thread in a folder of its own under build/crossings, and collects the figures. The bootstrap and segment benches
get their stress figures from benches/stress.py, which reads the waveform that the deck wrote. At tt the script's
header gives the same figures as `signoff sim` on the same bench.

## Benches and rows

| Block | Bench | Judged at a crossing |
|---|---|---|
| Non-overlap generator | benches/nonoverlap.sp | dead time 1.5 to 4 ns, overlap 0 |
| Comparator | benches/comparator.sp | decision at 1 mV within 15 ns |
| Bootstrap driver | benches/bootstrap.sp | gate at least 0.5 VIN above its reference, gate stress at most 1.0 VIN, no n+ node below -0.3 V |
| One segment's power train | benches/segment.sp | at least 100 uA into the output held at 0.6 V, gate stress at most 1.0 VIN, no n+ node below -0.3 V |

The bootstrap bench is one S3 driver (mid_p, reference at 0.6 V) on an 11 um switch, fed from S3's phase buffer,
which also carries the top switch's divider and two more K-node kicks as in a segment. P comes from the kit NOR3
that drives P1 in the non-overlap generator, and the switch's drain swings between VIN and the reference as S3's P
plate does. Its stress covers the driver and the switch from the second cycle on.

The segment bench runs one segment at the full 20 MHz rate with every stage enabled and boosted, from the levels of a
regulated start. The output has 1 nF and a 100 uA load and is held near 0.6 V by a source through 1 kilohm, so a
segment that carries its share delivers at least 100 uA. Means are taken over the second microsecond, and the stress
covers every power switch and driver transistor from 10 ns on.

## Results

This is the table that the script printed for the runs described here.

| Block | Crossing | Rows judged | Other figures | Result |
|---|---|---|---|---|
| nonoverlap | tt | dead_min_ns 2.237, dead_max_ns 2.338, overlap_ns 0 | edge_max_ns 0.6713, iq_run_ua 4.017 | met |
| nonoverlap | ss_cold_1v32 | dead_min_ns 1.995, dead_max_ns 2.104, overlap_ns 0 | edge_max_ns 0.633, iq_run_ua 4.148 | met |
| nonoverlap | ff_hot_1v08 | dead_min_ns 2.405, dead_max_ns 2.52, overlap_ns 0 | edge_max_ns 0.6744, iq_run_ua 3.963 | met |
| nonoverlap | ss_cold_passives | dead_min_ns 3.217, dead_max_ns 3.388, overlap_ns 0 | edge_max_ns 1.004, iq_run_ua 3.526 | met |
| nonoverlap | ff_hot_passives | dead_min_ns 1.72, dead_max_ns 1.813, overlap_ns 0 | edge_max_ns 0.4821, iq_run_ua 4.799 | met |
| comparator | tt | t_decide_ns 3.3 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.421 | met |
| comparator | ss_cold_1v32 | t_decide_ns 3.28 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.274 | met |
| comparator | ff_hot_1v08 | t_decide_ns 3.56 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.679 | met |
| comparator | ss_cold_passives | t_decide_ns 4.52 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.102 | met |
| comparator | ff_hot_passives | t_decide_ns 2.94 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.98 | met |
| bootstrap | tt | gate_on_over_vin 0.02403, gate_stress_ratio 1.043, n_node_min -0.0743 | gate_on_v 0.02884, idriver_ua 4.537 | miss: gate_on_over_vin = 0.0240342; gate_stress_ratio = 1.0432 |
| bootstrap | ss_cold_1v32 | gate_on_over_vin 0.05472, gate_stress_ratio 1.046, n_node_min -0.1263 | gate_on_v 0.07223, idriver_ua 4.537 | miss: gate_on_over_vin = 0.0547218; gate_stress_ratio = 1.0462 |
| bootstrap | ff_hot_1v08 | gate_on_over_vin -0.009812, gate_stress_ratio 1.042, n_node_min -0.0332 | gate_on_v -0.0106, idriver_ua 4.554 | miss: gate_on_over_vin = -0.0098116; gate_stress_ratio = 1.042 |
| bootstrap | ss_cold_passives | gate_on_over_vin -0.1473, gate_stress_ratio 1.049, n_node_min -0.0304 | gate_on_v -0.1591, idriver_ua 3.879 | miss: gate_on_over_vin = -0.14733; gate_stress_ratio = 1.049 |
| bootstrap | ff_hot_passives | gate_on_over_vin 0.1671, gate_stress_ratio 1.039, n_node_min -0.0398 | gate_on_v 0.2205, idriver_ua 5.322 | miss: gate_on_over_vin = 0.167058; gate_stress_ratio = 1.0394 |
| segment | tt | iout_ua 34.28, gate_stress_ratio 1.197, n_node_min -0.2396 | vout_mean 0.5343, v1_over_vin 0.4971, v2_over_vin 0.2484, iin_ua 37.22, logic_stress_ratio 1.09 | miss: iout_ua = 34.2758; gate_stress_ratio = 1.1969 |
| segment | ss_cold_1v32 | iout_ua 38.92, gate_stress_ratio 1.142, n_node_min -0.3023 | vout_mean 0.5389, v1_over_vin 0.4968, v2_over_vin 0.2475, iin_ua 37.01, logic_stress_ratio 1.083 | miss: iout_ua = 38.925; gate_stress_ratio = 1.1421; n_node_min = -0.3023 |
| segment | ff_hot_1v08 | iout_ua 29.33, gate_stress_ratio 1.248, n_node_min -0.154 | vout_mean 0.5293, v1_over_vin 0.4983, v2_over_vin 0.2607, iin_ua 42.45, logic_stress_ratio 1.097 | miss: iout_ua = 29.3305; gate_stress_ratio = 1.2479 |
| segment | ss_cold_passives | iout_ua 42.62, gate_stress_ratio 1.659, n_node_min -0.3198 | vout_mean 0.5426, v1_over_vin 0.4957, v2_over_vin 0.2455, iin_ua 30.59, logic_stress_ratio 1.087 | miss: iout_ua = 42.6166; gate_stress_ratio = 1.6591; n_node_min = -0.3198 |
| segment | ff_hot_passives | iout_ua 25.73, gate_stress_ratio 1.618, n_node_min -0.202 | vout_mean 0.5257, v1_over_vin 0.4219, v2_over_vin 0.3634, iin_ua 63.68, logic_stress_ratio 1.108 | miss: iout_ua = 25.7271; gate_stress_ratio = 1.6182 |

The twenty runs took 19.2 CPU-minutes in all, one thread each. A non-overlap run takes about 1 minute, a comparator
run 0.6, a bootstrap run 0.2 and a segment run 2 to 2.3.

## What the table shows

The non-overlap generator and the comparator meet their rows at every crossing. The dead time is shortest at
ff_hot_passives (1.72 ns) and longest at ss_cold_passives (3.39 ns), both close to the locked corner they come from.
At ss_cold_1v32 the bench's operating point first failed on NaN, and the bench now starts from zero, as the design
failures record tells under "Non-overlap operating point at ss, -20 C and 1.32 V". The comparator decides within 4.52 ns at worst (ss_cold_passives). Its offset here is the nominal
one, since the crossings run no mismatch.

The bootstrap driver misses at every crossing, tt included, and so does the segment. The cause is one race in the
driver at turn-on. ONB kicks K down through its 13 fF capacitor, and the top-plate PMOS has to lift G far enough to
turn off xmkup before xmkup, whose gate is still G, pulls K back up to the top plate. The weak hold from P (xmkdown,
0.3/0.5 um through the cascode) cannot win against xmkup on its own. With the generator's NOR3 driving P the kick
loses on S3's driver: K returns to the top plate within a few nanoseconds, the top-plate switch never closes, and G
only follows the bottom plate. The gate ends at most 0.22 V above its reference, and in the segment S3 conducts
almost nothing, so the output gets 26 to 43 uA where it should get at least 100 uA. An earlier version of the
bootstrap bench, with a kit BUF2 driving P and so a faster ONB edge, did lift the gate at tt (0.87 V above the
reference), which shows how narrow the margin is.

We tried three single-device changes at tt, each on a copy of the bootstrap run folder, and every one of them lifted
the gate. None of them has been put into the cells, and none has been run in the converter or at the crossings.

| Change in the driver | Gate above the reference at tt |
|---|---|
| None | 0.03 V |
| xmkdown 0.6/0.13 um | 0.89 V |
| xck 4.5 by 4.5 um | 0.88 V |
| xmkup length 0.3 um | 0.92 V |

With the xmkup change in every driver, one segment run at tt (the segment bench, a copy of the folder) delivered
189 uA at 0.689 V from 151 uA of input, with a gate stress of 1.15 VIN on a driver device of S1 and the lowest n+
node at -0.22 V. That run was only at tt, and its stress figure was not traced to its edge.

The gate stress of the bootstrap bench, 1.04 to 1.05 VIN, is set at every crossing by xmbottom. In the first version
of the bench at tt, ONBL overshot VIN by 36 mV as ON rose and the bottom plate dipped 29 mV below VSS at the same edge. In the segment, the stress figures of 1.14 to
1.66 VIN and the lowest n+ nodes near -0.3 V come from a power train whose S3 does not switch, so they say little
about a working segment. At tt the largest one falls 10 ns into the run, where S3's N plate rose to 1.44 V from its
initial level while its switches stayed open.
