# Sequencer constraints on the bench's 10 MHz clock

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# EN is asynchronous and clears every register. When it rises, only the
# synchroniser sees CLK soon after, since the counter's clock stays gated off
# for two more edges, so EN gets a bound on its delay and no hold check.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay 20 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# the core's switches see the outputs within a fifth of a period
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
