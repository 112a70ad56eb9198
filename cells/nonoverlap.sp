* nonoverlap
* Drawn in layout/nonoverlap.tcl, so its wiring comes from extraction rather than wire loads.
.subckt nonoverlap VIN VSS PHASE RUN RUN1 RUN2 RUN3 HOLD3 P1 P2 Q1 Q2 R1 R2

* input inversion
xiphase phase_b PHASE VIN VSS sg13g2_inv_1
xirun1 run1_b RUN1 VIN VSS sg13g2_inv_1
xirun2 run2_b RUN2 VIN VSS sg13g2_inv_1
xirun3 run3_b RUN3 VIN VSS sg13g2_inv_1

* hold qualified by RUN
* HOLD3 falls together with RUN3's rise, so its release is made slow to keep P2 from dipping if HOLD3 arrives first.
xphold hold_b HOLD3 VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; slow release, about 0.2 ns behind run3_b
xphold_run hold_b RUN VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xnhold hold_b HOLD3 nhold VSS sg13_lv_nmos w=0.5u l=0.13u
xnhold_run nhold RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* side 1, up after side 2 is down
* The loop closes on d1b and d2b, which drive every output, rather than on the outputs, so a P2 held high by
* HOLD3 cannot stop S1 and S2. Each output is one gate behind its d-node, a few tens of ps against the delay.
xp1a m1 PHASE VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xp1b m1 RUN VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xp1c m1 d2b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xn1c m1 d2b n1c VSS sg13_lv_nmos w=0.8u l=0.13u ; last to arrive, next to the output
xn1b n1c RUN n1b VSS sg13_lv_nmos w=0.8u l=0.13u ; stack well above the starving device
xn1a n1b PHASE n1s VSS sg13_lv_nmos w=0.8u l=0.13u
xn1s n1s VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; starving, sets the first half of the dead time
xcm1 VSS m1 VSS VSS sg13_lv_nmos w=1.7u l=1u ; load, inverted over the falling ramp
xp1s p1s VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u ; starving, sets the second half of the dead time
xp1d d1 m1 p1s VIN sg13_lv_pmos w=0.5u l=0.13u ; stronger than the starving device
xn1d d1 m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; turn-off needs no delay
xcd1 VIN d1 VIN VIN sg13_lv_pmos w=1.7u l=1u ; load, inverted over the rising ramp
xp1e d1b d1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; weak, so the threshold sits low on the slow ramp
xn1e d1b d1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* side 2, as side 1
xp2a m2 phase_b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xp2b m2 RUN VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xp2c m2 d1b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
xn2c m2 d1b n2c VSS sg13_lv_nmos w=0.8u l=0.13u
xn2b n2c RUN n2b VSS sg13_lv_nmos w=0.8u l=0.13u
xn2a n2b phase_b n2s VSS sg13_lv_nmos w=0.8u l=0.13u
xn2s n2s VIN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xcm2 VSS m2 VSS VSS sg13_lv_nmos w=1.7u l=1u
xp2s p2s VSS VIN VIN sg13_lv_pmos w=0.3u l=0.5u
xp2d d2 m2 p2s VIN sg13_lv_pmos w=0.5u l=0.13u
xn2d d2 m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcd2 VIN d2 VIN VIN sg13_lv_pmos w=1.7u l=1u
xp2e d2b d2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u
xn2e d2b d2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* outputs
* P1 also takes HOLD3, so a hold that overlaps RUN3 still cannot turn both S3 phases on.
xnorq1 Q1 d1b run1_b VIN VSS sg13g2_nor2_1
xnorq2 Q2 d2b run1_b VIN VSS sg13g2_nor2_1
xnorr1 R1 d1b run2_b VIN VSS sg13g2_nor2_1
xnorr2 R2 d2b run2_b VIN VSS sg13g2_nor2_1
xnorp1 P1 d1b run3_b HOLD3 VIN VSS sg13g2_nor3_1
xoaip2 P2 run3_b d2b hold_b VIN VSS sg13g2_o21ai_1
.ends
