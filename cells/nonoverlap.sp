* nonoverlap
.subckt nonoverlap VIN VSS PHASE RUN STAGE12 P1 P2 Q1 Q2

* input inversion
xiphase phase_b PHASE VIN VSS sg13g2_inv_1
xirun run_b RUN VIN VSS sg13g2_inv_1
xistage stage12_b STAGE12 VIN VSS sg13g2_inv_1
xwphase_b phase_b VSS cparasitic c=2f
xwrun_b run_b VSS cparasitic c=4f
xwstage12_b stage12_b VSS cparasitic c=3f

* non-overlap loop
* Each side waits for both outputs of the other side to fall, so P and Q keep their dead time under any load.
xnor1 n1 phase_b run_b P2 Q2 VIN VSS sg13g2_nor4_1
xnor2 n2 PHASE run_b P1 Q1 VIN VSS sg13g2_nor4_1
xwn1 n1 VSS cparasitic c=2f
xwn2 n2 VSS cparasitic c=2f

* delay, side 1
xp1as p1as VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; starving, short so its channel charge stays small against the load
xp1a m1 n1 p1as VIN sg13_lv_pmos w=0.5u l=0.13u ; core, stronger than the starving device
xn1a m1 n1 n1as VSS sg13_lv_nmos w=0.3u l=0.13u ; core, stronger than the starving device
xn1as n1as VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; starving, sets the first half of the dead time
xwm1 m1 VSS cparasitic c=2f
xcm1 VSS m1 VSS VSS sg13_lv_nmos w=1.7u l=1u ; load, inverted over the falling ramp that sets the dead time
xp1bs p1bs VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; starving, sets the second half of the dead time
xp1b d1 m1 p1bs VIN sg13_lv_pmos w=0.5u l=0.13u ; core, stronger than the starving device
xn1b d1 m1 n1bs VSS sg13_lv_nmos w=0.3u l=0.13u ; core, stronger than the starving device
xn1bs n1bs VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; starving, delays the falling edge the same way
xwd1 d1 VSS cparasitic c=2f
xcd1 VIN d1 VIN VIN sg13_lv_pmos w=1.7u l=1u ; load, inverted over the rising ramp that sets the dead time
xp1c d1b d1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; weak, so the threshold sits low on the slow rising ramp
xn1c d1b d1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; pulls d1b down early in the ramp
xwd1b d1b VSS cparasitic c=2f

* delay, side 2
xp2as p2as VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; as side 1
xp2a m2 n2 p2as VIN sg13_lv_pmos w=0.5u l=0.13u ; as side 1
xn2a m2 n2 n2as VSS sg13_lv_nmos w=0.3u l=0.13u ; as side 1
xn2as n2as VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as side 1
xwm2 m2 VSS cparasitic c=2f
xcm2 VSS m2 VSS VSS sg13_lv_nmos w=1.7u l=1u ; as side 1
xp2bs p2bs VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; as side 1
xp2b d2 m2 p2bs VIN sg13_lv_pmos w=0.5u l=0.13u ; as side 1
xn2b d2 m2 n2bs VSS sg13_lv_nmos w=0.3u l=0.13u ; as side 1
xn2bs n2bs VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; as side 1
xwd2 d2 VSS cparasitic c=2f
xcd2 VIN d2 VIN VIN sg13_lv_pmos w=1.7u l=1u ; as side 1
xp2c d2b d2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; as side 1
xn2c d2b d2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; as side 1
xwd2b d2b VSS cparasitic c=2f

* outputs
* RUN and STAGE12 gate the outputs directly, so power-down opens every switch without waiting for the delay.
xnorp1 P1 d1b run_b VIN VSS sg13g2_nor2_2
xnorp2 P2 d2b run_b VIN VSS sg13g2_nor2_2
xnorq1 Q1 d1b stage12_b VIN VSS sg13g2_nor2_2
xnorq2 Q2 d2b stage12_b VIN VSS sg13g2_nor2_2
.ends
