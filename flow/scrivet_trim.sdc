# CLOCKS
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name trim_clk -period 100.0 [get_ports trim_clk]

# own and want cross between the domains through two-register synchronisers only.
set_clock_groups -asynchronous -group {clk} -group {trim_clk}

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
# Kit inverters stand on each side of the logic in the macro, and every output
# also drives up to about 100 um of wire across the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# CLK DOMAIN
# ctrl latches its write enable with own at the next CLK edge, and its gating
# takes up to 3 ns of the period.
set_output_delay -clock clk -max 3.0 [get_ports own]
set_output_delay -clock clk -min 0.0 [get_ports own]

# TRIM_CLK DOMAIN
# The comparator decides on the falling edge and its latch resolves within 10 ns,
# which leaves cmp 40 ns to the next rising edge.
set_input_delay -clock trim_clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock trim_clk -clock_fall -min 0.0 [get_ports cmp]

# The tap must settle 10 ns before the comparator samples at the falling edge,
# so the code and the search enable leave the logic within 40 ns of the rising edge.
set_output_delay -clock trim_clk -max 60.0 [get_ports {code[*] search}]
set_output_delay -clock trim_clk -min 0.0 [get_ports {code[*] search}]

# busy and fail leave the macro, whose user gets 30 percent of the period.
set_output_delay -clock trim_clk -max 30.0 [get_ports {busy fail}]
set_output_delay -clock trim_clk -min 0.0 [get_ports {busy fail}]

# ASYNCHRONOUS INPUTS
# rst_n resets both domains directly and trim_req enters a synchroniser, so their
# edges follow no clock. The input delays only give them clocks to be timed against.
# Each is bounded to half a CLK period from its pin instead, with no hold check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_input_delay -clock trim_clk 0.0 -add_delay [get_ports rst_n]
set_input_delay -clock trim_clk 0.0 [get_ports trim_req]
set_max_delay -ignore_clock_latency -from [get_ports {rst_n trim_req}] 5.0
set_false_path -hold -from [get_ports {rst_n trim_req}]
