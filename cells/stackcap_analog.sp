* stackcap_analog: the macro less its controller, which meets it through the ports marked _d
.subckt stackcap_analog VIN VSS VOUT VREF CLK EN READY
+ CLK_D EN_D BELOW_D PHASE0_D PHASE1_D PHASE2_D PHASE3_D RUN_D STAGE12_D CLAMP_D CLOCK_ON_D READY_D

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
xstage12 stage12 STAGE12_D VIN VSS sg13g2_buf_2
xclamp clamp CLAMP_D VIN VSS sg13g2_buf_2
xclock_on clock_on CLOCK_ON_D VIN VSS sg13g2_buf_1
xready READY READY_D VIN VSS sg13g2_buf_2

* power train
xseg0 VIN VSS VOUT phase0 run stage12 clamp segment
xseg1 VIN VSS VOUT phase1 run stage12 clamp segment
xseg2 VIN VSS VOUT phase2 run stage12 clamp segment
xseg3 VIN VSS VOUT phase3 run stage12 clamp segment

* output wiring across the four segments
xwout VOUT VSS cparasitic c=200f
.ends stackcap_analog
