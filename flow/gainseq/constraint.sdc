current_design gainseq

# CLOCK
set period 1000.0 ;# 1 MHz, the fastest CLK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# STATE OUTPUTS
# They drive the switch drivers of the capacitor groups, which must have settled well
# before the next edge, so a fifth of the period is kept for them.
set state_outputs [get_ports {top_b cross_b leg_b top_c cross_c leg_c}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $state_outputs
set_output_delay -min 0.0 -clock clk $state_outputs

# ASYNCHRONOUS INPUTS
# G0 and G1 are synchronised by two flip-flops each, and the release of RSTN is
# synchronised too. They have no clock relation at the pins, so only their delay is
# bounded, to one period, and hold and removal are not checked. The bound also covers
# the direct-mode path from the pins to the outputs.
set async_inputs [get_ports {g0 g1 rstn}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
