# Beadle sequencer: constraints for the stock flow and for the figures
current_design beadle_seq

# Sequencer clock, 500 kHz
# The platform reads ABC's delay target from a line 'set clk_period'. Under any other name
# the target reads as 0 ps.
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets
# The minimum delays are zero rather than the sampler's 50 ns after the edge, so that every port
# keeps its hold check whatever drives it.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
