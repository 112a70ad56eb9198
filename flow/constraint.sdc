# stackcap_core timing at 20 MHz

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# The comparator decides while CLK is high and holds its decision while CLK is low. The core takes it at the
# falling edge, so the decision has 15 ns from the rising edge.
set_input_delay 15 -clock clk [get_ports below]

# The always-on synchroniser releases reset_n just after a rising edge, half a clock ahead of the core's
# falling-edge registers.
set_input_delay 2 -clock clk [get_ports reset_n]

# EN is asynchronous. It reaches a synchroniser and the clock_on term, which holds the clock gate open for either
# sample.
set_false_path -from [get_ports en]

# Phases and controls must settle within 10 ns of the falling edge, while the comparator is in reset.
set_output_delay 15 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
