stackcap controller co-simulation smoke test

* Stimulus
* The clock and EN are bench sources with 1 ns edges. below stands in for the
* comparator: high through the wake, then a fixed pattern of two fires in five.
vclk clk 0 pulse(0 1.2 0 1n 1n 24n 50n)
ven en 0 pulse(0 1.2 310n 1n 1n 6u 20u)
vbelow below 0 pwl(0 1.2 2.0u 1.2 2.001u 0)
vpattern pattern 0 pulse(0 1.2 2.01u 1n 1n 99n 250n)
bbelow below_mix 0 v = v(below) + v(pattern) > 0.6 ? 1.2 : 0

* Bridges with explicit delays
* The input bridge has one threshold. With two, each edge passes through an
* unknown level, and Verilog counts 1 to x and x to 0 as two falling edges.
aclk_in [clk en below_mix] [clk_d en_d below_d] input_bridge
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

actrl [clk_d en_d below_d] [phase3_d phase2_d phase1_d phase0_d run_d run1_d run2_d run3_d hold3_d boost12_d
+ boost3_d precharge_d clock_on_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["build/ctrl/ctrl.vvp"] delay=10p

aout [phase3_d phase2_d phase1_d phase0_d run_d run1_d run2_d run3_d hold3_d boost12_d boost3_d precharge_d
+ clock_on_d ready_d] [phase3 phase2 phase1 phase0 run run1 run2 run3 hold3 boost12 boost3 precharge clock_on
+ ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p

.control
set num_threads=1
save clk en below_mix phase0 phase1 phase2 phase3 run run2 run3 hold3 boost12 boost3 precharge clock_on ready
tran 0.5n 7u
write cosim_smoke.raw
.endc
.end
