# lasrc trim logic constraints

# tester clock at its 100 MHz limit
create_clock -name tclk -period 10.0 [get_ports tclk]
# oscillator at its fastest, about 25 MHz
create_clock -name osc_clk -period 20.0 [get_ports osc_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The clocks are asynchronous: the window and the answer cross through synchronisers, and the
# held count is read two tester clocks after its toggle arrives. Bound every crossing to one
# tester period of data path, so no later change can stretch one past that, and drop hold
# across, which no common edge defines.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks tclk] -to [get_clocks osc_clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks tclk]
set_false_path -hold -from [get_clocks tclk] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks tclk]

# Drive and load as the tester and the neighbours do
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Tester drives start, target and reset on its clock
set inputs [get_ports {rst_n start target[*]}]
set_input_delay -clock tclk -max 2.0 $inputs
set_input_delay -clock tclk -min 0.1 $inputs

# Tester reads done, error, count; the DAC takes trim
set_output_delay -clock tclk -max 2.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]
