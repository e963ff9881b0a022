# fl_seq constraints

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
# The outputs drive the switch drivers' first inverters inside the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time wake, code and db against the clock
set_input_delay -clock clk -max 20 [get_ports {wake[*] code[*] db}]
set_input_delay -clock clk -min 0 [get_ports {wake[*] code[*] db}]

# Bound pd, which is asynchronous
# Its fall can come at any phase of the clock. The second synchroniser stage
# and the count register see a steady input when it falls, and a late release
# of the first stage only moves the wake-up by one clock, so the recovery and
# removal checks are replaced by a bound on how far the reset reaches.
set_max_delay 20 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Bound the outputs, which no clock samples
# The analog side settles for about 130 ns after a code change, so 20 ns from
# any source is a small part of that.
set_max_delay 20 -to [all_outputs]
set_false_path -hold -to [all_outputs]
