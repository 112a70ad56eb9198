* power_gate: the controller's always-on part, with the header of its core, reset synchroniser and output clamps
.subckt power_gate VIN VSS VDD_CORE CLK EN RESET_N PHASE3 PHASE2 PHASE1 PHASE0 RUN RUN1 RUN2 RUN3 HOLD3 BOOST12
+ BOOST3 PRECHARGE CLOCK_ON READY

* header enable, EN or the core's clock_on
xenable power_off EN CLOCK_ON VIN VSS sg13g2_nor2_1
xpower power_on power_off VIN VSS sg13g2_inv_1

* header
* Thick oxide, because at ff_hot an sg13_lv_pmos of this width leaks 136 nA off and this one 0.4 nA. 40 um gives
* about 700 ohm at ss_cold, a 5 mV drop at the core's mean current. The clock-edge peaks come from the decoupling
* capacitor (5.4 pF, which can sit over the core), so the rail dips by about 60 mV at an edge at tt.
xheader VDD_CORE power_off VIN VIN sg13_hv_pmos w=40u l=0.45u ng=8
xdecap VDD_CORE VSS cap_cmim w=60u l=60u

* reset synchroniser
* Clocked on the rising edge, so the core leaves reset half a clock away from its own falling-edge registers. Its
* clock stops once the core is released, so the two flops take no clock power in regulation.
xtie one VIN VSS sg13g2_tiehi
xsync_clock sync_clock CLK isolate VIN VSS sg13g2_and2_1
xsync0 first sync_clock one power_on VIN VSS sg13g2_dfrbpq_1
xsync1 RESET_N isolate sync_clock first power_on VIN VSS sg13g2_dfrbp_1

* output clamps, on while the core is off or in reset; the smallest device holds a gate input low
xclamp_phase3 PHASE3 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_phase2 PHASE2 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_phase1 PHASE1 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_phase0 PHASE0 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_run RUN isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_run1 RUN1 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_run2 RUN2 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_run3 RUN3 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_hold3 HOLD3 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_boost12 BOOST12 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_boost3 BOOST3 isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_precharge PRECHARGE isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_clock_on CLOCK_ON isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclamp_ready READY isolate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends power_gate
