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
covers every power switch and driver transistor from 100 ns on, after the first two clocks have put the approximate start right.

## Results

The table below is the one that `python3 benches/crossings.py` printed (schematic blocks, cells as committed with
the 6 um kick capacitor in the S3 driver and the scaled ones in S1 and S2). The bootstrap runs were made with
`--bench bootstrap segment`, the segment runs again with `--bench segment` after their stress window moved to 100 ns,
and the non-overlap and comparator runs with `--bench nonoverlap comparator`, all on one thread each.

| Block | Crossing | Rows judged | Other figures | Result |
|---|---|---|---|---|
| nonoverlap | tt | dead_min_ns 2.237, dead_max_ns 2.343, overlap_ns 0 | edge_max_ns 0.6556, iq_run_ua 4.022 | met |
| nonoverlap | ss_cold_1v32 | dead_min_ns 2.006, dead_max_ns 2.096, overlap_ns 0 | edge_max_ns 0.6325, iq_run_ua 4.149 | met |
| nonoverlap | ff_hot_1v08 | dead_min_ns 2.395, dead_max_ns 2.529, overlap_ns 0 | edge_max_ns 0.6893, iq_run_ua 3.967 | met |
| nonoverlap | ss_cold_passives | dead_min_ns 3.194, dead_max_ns 3.388, overlap_ns 0 | edge_max_ns 1.028, iq_run_ua 3.527 | met |
| nonoverlap | ff_hot_passives | dead_min_ns 1.722, dead_max_ns 1.811, overlap_ns 0 | edge_max_ns 0.4936, iq_run_ua 4.805 | met |
| comparator | tt | t_decide_ns 3.3 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.421 | met |
| comparator | ss_cold_1v32 | t_decide_ns 3.28 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.274 | met |
| comparator | ff_hot_1v08 | t_decide_ns 3.56 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.679 | met |
| comparator | ss_cold_passives | t_decide_ns 4.52 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.102 | met |
| comparator | ff_hot_passives | t_decide_ns 2.94 | offset_mv 0.125, unsettled_decisions 0, iq_ua 1.98 | met |
| bootstrap | tt | gate_on_over_vin 0.7487, gate_stress_ratio 1.131, n_node_min -0.0954 | gate_on_v 0.8985, idriver_ua 3.351 | miss: gate_stress_ratio = 1.1312 |
| bootstrap | ss_cold_1v32 | gate_on_over_vin 0.7357, gate_stress_ratio 1.101, n_node_min -0.0877 | gate_on_v 0.9712, idriver_ua 3.452 | miss: gate_stress_ratio = 1.1011 |
| bootstrap | ff_hot_1v08 | gate_on_over_vin 0.7539, gate_stress_ratio 1.146, n_node_min -0.0986 | gate_on_v 0.8142, idriver_ua 3.297 | miss: gate_stress_ratio = 1.1458 |
| bootstrap | ss_cold_passives | gate_on_over_vin 0.6866, gate_stress_ratio 1.125, n_node_min -0.0728 | gate_on_v 0.7416, idriver_ua 2.984 | miss: gate_stress_ratio = 1.1255 |
| bootstrap | ff_hot_passives | gate_on_over_vin 0.7207, gate_stress_ratio 1.057, n_node_min -0.1167 | gate_on_v 0.9513, idriver_ua 3.951 | miss: gate_stress_ratio = 1.0573 |
| segment | tt | iout_ua 190.1, gate_stress_ratio 1.215, n_node_min -0.2239 | vout_mean 0.6901, v1_over_vin 0.4677, v2_over_vin 0.2038, iin_ua 151.5, logic_stress_ratio 1.09 | miss: gate_stress_ratio = 1.2147 |
| segment | ss_cold_1v32 | iout_ua 244.4, gate_stress_ratio 1.201, n_node_min -0.2847 | vout_mean 0.7444, v1_over_vin 0.4614, v2_over_vin 0.1946, iin_ua 187.1, logic_stress_ratio 1.083 | miss: gate_stress_ratio = 1.2007 |
| segment | ff_hot_1v08 | iout_ua 133, gate_stress_ratio 1.218, n_node_min -0.1661 | vout_mean 0.633, v1_over_vin 0.474, v2_over_vin 0.2126, iin_ua 114.9, logic_stress_ratio 1.095 | miss: gate_stress_ratio = 1.218 |
| segment | ss_cold_passives | iout_ua 125.1, gate_stress_ratio 1.174, n_node_min -0.2669 | vout_mean 0.6251, v1_over_vin 0.4702, v2_over_vin 0.2087, iin_ua 106.4, logic_stress_ratio 1.087 | miss: gate_stress_ratio = 1.1741 |
| segment | ff_hot_passives | iout_ua 245.3, gate_stress_ratio 1.183, n_node_min -0.179 | vout_mean 0.7453, v1_over_vin 0.4623, v2_over_vin 0.1943, iin_ua 192.5, logic_stress_ratio 1.107 | miss: gate_stress_ratio = 1.1827 |

The thirty runs took 33 CPU-minutes in all. A segment run takes about 2.3 CPU-minutes, a non-overlap or comparator
run about half a minute and a bootstrap run 0.2.

## What the table shows

The non-overlap generator and the comparator meet their rows at every crossing. The dead time is shortest at
ff_hot_passives (1.72 ns) and longest at ss_cold_passives (3.39 ns), both close to the locked corner they come from.
At ss_cold_1v32 the bench's operating point first failed on NaN, and the bench now starts from zero, as the design
failures record tells under "Non-overlap operating point at ss, -20 C and 1.32 V". The comparator decides within
4.52 ns at worst (ss_cold_passives). Its offset here is the nominal one, since the crossings run no mismatch.

The bootstrap driver lifts its gate 0.69 to 0.75 VIN above its reference at every crossing, and one segment delivers
106 to 245 uA into the output held near 0.6 V, so every block works at every crossing. An earlier pass of the same
script, with the 3 um kick capacitor that the cells had then, found the S3 driver unable to lift its gate at any
crossing (K pulled back to the top plate by Mk_up before the top-plate switch could close). That is the failure that
made the kick capacitor grow to 6 um in S3 (see the design failures record).

What is still missed everywhere is the gate stress. The driver's largest gate voltage is 1.06 to 1.15 VIN (at
Mgate, between the kicked K node and the bottom plate while the top plate falls at turn-off), and a segment's is
1.17 to 1.22 VIN. That is the open gate_oxide row, listed on signoff/pending with its attempts. No n+ node goes below
-0.3 V at any crossing once the segment's start-up has settled (lowest -0.285 V at ss_cold_1v32).
