# Sequencer constraints, in ns and pF

current_design sequencer

create_clock -name clk20 -period 50 [get_ports clk20]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# stage-one decision
# It settles about 30 ns after the clk20 rising edge that is aligned with clk5 and is registered on the next
# rising edge. In stage two it follows the strobe on a clk20 rising edge by the comparator's delay.
set_input_delay -clock clk20 -max 30 [get_ports decision]
set_input_delay -clock clk20 -min 1 [get_ports decision]

# array logic
set_input_delay -clock clk20 -max 10 [get_ports {clk5 start}]
set_input_delay -clock clk20 -min 1 [get_ports {clk5 start}]

# asynchronous reset
# rst_n has no phase relation to clk20. Its spread over the registers is held within half a period, and its
# removal is not timed.
set_input_delay -clock clk20 0 [get_ports rst_n]
set_max_delay 25 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# level shifters
# The controls cross into the 3.3 V domain, which takes about 10 ns of the next cycle.
set_output_delay -clock clk20 -max 10 [all_outputs]
set_output_delay -clock clk20 -min 0 [all_outputs]
