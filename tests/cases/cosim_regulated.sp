stackcap controller co-simulation from the regulated start

* The +regulated=2 plusarg reaches vvp through sim_args, so the controller
* starts in REGULATE with two segments. EN is high from the start and below
* fires on every second decision.
vclk clk 0 pulse(0 1.2 0 1n 1n 24n 50n)
ven en 0 1.2
vbelow below 0 pulse(0 1.2 5n 1n 1n 49n 100n)

aclk_in [clk en below] [clk_d en_d below_d] input_bridge
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

actrl [clk_d en_d below_d] [phase3_d phase2_d phase1_d phase0_d run_d run1_d run2_d run3_d hold3_d boost12_d
+ boost3_d precharge_d clock_on_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["build/ctrl/ctrl.vvp" "+regulated=2"] delay=10p

aout [phase3_d phase2_d phase1_d phase0_d run_d run1_d run2_d run3_d hold3_d boost12_d boost3_d precharge_d
+ clock_on_d ready_d] [phase3 phase2 phase1 phase0 run run1 run2 run3 hold3 boost12 boost3 precharge clock_on
+ ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p

.control
set num_threads=1
save clk en below phase0 phase1 phase2 phase3 run3 boost3 hold3 precharge ready
tran 0.5n 2u
write cosim_regulated.raw
.endc
.end
