current_design sar_ctrl

# clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
# dec is driven by the comparator's nor-based sr latch, about a nor2_1
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports dec]

# decision input
# The latch is strobed at the falling edge of clk and sets dec within 8 ns at
# the slow corner, so dec settles by 25 + 8 ns and never moves before 25 ns.
# One more ns covers the strobe's own way out through the clock gate and its
# port buffer.
set_input_delay -clock clk -max 34 [get_ports dec]
set_input_delay -clock clk -min 25 [get_ports dec]

# reset
# rst_n asserts asynchronously and is released through the two-flop
# synchroniser, so only its wire to the synchroniser is bounded.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# dac switch drivers
# Each control must settle within 3 ns of the edge that launches it, which
# leaves the dac 22 ns of the half cycle before the strobe.
set rising_controls [get_ports {az0 az1 vcmen hi[*] lo[*]}]
set falling_controls [get_ports {tg az2}]
set_load 0.03 $rising_controls
set_load 0.03 $falling_controls
set_output_delay -clock clk -max 47 $rising_controls
set_output_delay -clock clk -min 0 $rising_controls
# tg and az2 are launched at the falling edge
set_output_delay -clock clk -clock_fall -max 47 $falling_controls
set_output_delay -clock clk -clock_fall -min 0 $falling_controls

# ip pins
# code and eoc are sampled by the host at the next rising edge, with 10 ns
# kept for its routing and setup.
set host_outputs [get_ports {code[*] eoc}]
set_load 0.05 $host_outputs
set_output_delay -clock clk -max 10 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs

# latch strobe
# strobe is the gated clock itself and carries no data timing, only its load.
set_load 0.03 [get_ports strobe]
