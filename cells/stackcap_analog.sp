* stackcap_analog: the macro less its controller, which meets it through the ports marked _d
.subckt stackcap_analog VIN VSS VOUT VREF CLK EN READY
+ CLK_D EN_D BELOW_D PHASE0_D PHASE1_D PHASE2_D PHASE3_D RUN_D RUN1_D RUN2_D RUN3_D HOLD3_D BOOST12_D BOOST3_D
+ PRECHARGE_D CLOCK_ON_D READY_D

* clock gate: EN opens it, the controller keeps it open until it has reached power-down
xen_in en_in EN VIN VSS sg13g2_buf_1
xgate gate en_in clock_on VIN VSS sg13g2_or2_1
xclock_gate gclk CLK gate VSS VIN VSS sg13g2_slgcp_1
xclock_buf clk_core gclk VIN VSS sg13g2_buf_4

* comparator and reference decoupling, 38 pF so that kickback moves VREF by under 0.5 mV
xcomparator VIN VSS clk_core VREF VOUT below comparator
xvref_decap1 VREF VSS cap_cmim w=80u l=80u
xvref_decap2 VREF VSS cap_cmim w=80u l=80u
xvref_decap3 VREF VSS cap_cmim w=80u l=80u
xvref_decap4 VREF VSS cap_cmim w=80u l=80u

* into the controller
xclk_out CLK_D clk_core VIN VSS sg13g2_buf_1
xen_out EN_D en_in VIN VSS sg13g2_buf_1
xbelow_out BELOW_D below VIN VSS sg13g2_buf_1

* from the controller
xphase0 phase0 PHASE0_D VIN VSS sg13g2_buf_1
xphase1 phase1 PHASE1_D VIN VSS sg13g2_buf_1
xphase2 phase2 PHASE2_D VIN VSS sg13g2_buf_1
xphase3 phase3 PHASE3_D VIN VSS sg13g2_buf_1
xrun run RUN_D VIN VSS sg13g2_buf_2
xrun1 run1 RUN1_D VIN VSS sg13g2_buf_2
xrun2 run2 RUN2_D VIN VSS sg13g2_buf_2
xrun3 run3 RUN3_D VIN VSS sg13g2_buf_2
xhold3 hold3 HOLD3_D VIN VSS sg13g2_buf_2
xboost12 boostb12 BOOST12_D VIN VSS sg13g2_inv_4
xboost3 boostb3 BOOST3_D VIN VSS sg13g2_inv_4
xclock_on clock_on CLOCK_ON_D VIN VSS sg13g2_buf_1
xready READY READY_D VIN VSS sg13g2_buf_2

* output precharge for the wake, about 1.1 mA at tt and 0.8 mA at ss_cold
* Long channel, so that the current and the overshoot into 1 nF stay within a factor of two over the corners.
xprecharge_drive gprecharge PRECHARGE_D VIN VSS sg13g2_inv_2
xprecharge VOUT gprecharge VIN VIN sg13_lv_pmos w=22u l=0.5u ng=4

* power train
xseg0 VIN VSS VOUT phase0 run run1 run2 run3 hold3 boostb12 boostb3 segment
xseg1 VIN VSS VOUT phase1 run run1 run2 run3 hold3 boostb12 boostb3 segment
xseg2 VIN VSS VOUT phase2 run run1 run2 run3 hold3 boostb12 boostb3 segment
xseg3 VIN VSS VOUT phase3 run run1 run2 run3 hold3 boostb12 boostb3 segment

* output wiring across the four segments
xwout VOUT VSS cparasitic c=200f
.ends stackcap_analog
