# clocks
# clk is 8 MHz through an evaluation and may run at 40 MHz for reset, start and readout
create_clock -name clk -period 25 [get_ports clk]
for {set ring 0} {$ring < 17} {incr ring} {
  create_clock -name ro$ring -period 2 [get_ports "ro\[$ring\]"]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port delays against clk. once the tree is built, at_mean_arrival refers them
# to the register nearest the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n start range cycles[*] sel[*]}]
# an input may change up to 20 ns after a clk edge at 40 MHz
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 5 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# window is one clk-domain flop resynchronised by two flops in every ring domain.
# its delay is bounded to one ring period, so every counter sees the window open
# and close within one ring edge of the others.
set_max_delay -ignore_clock_latency 2 -from [get_clocks clk] -to [get_pins *window_meta*/D]
set_false_path -hold -from [get_clocks clk] -to [get_pins *window_meta*/D]

# rst_n is asynchronous to every clock. reset_chain resynchronises its release
# for the clk domain, and the rings are stopped while it is released. the bound
# is its 20 ns outside delay and 10 ns inside.
set_max_delay -ignore_clock_latency 30 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# clear is an asynchronous clear of the ring-domain flops. it is released while
# window is low, so no ring flop changes on the release. the bound keeps it far
# inside the clear step.
set ring_resets [get_pins *counter.*/RESET_B]
set_max_delay -ignore_clock_latency 10 -from [get_clocks clk] -to $ring_resets
set_false_path -hold -from [get_clocks clk] -to $ring_resets

# counts are read in the clk domain only while the counters are frozen, at
# least two clk cycles after the last ring edge. the bound keeps the read far
# inside one clk cycle.
set ring_counts [get_cells *counter.count*]
set_max_delay -ignore_clock_latency 10 -from $ring_counts -to [get_clocks clk]
set_false_path -hold -from $ring_counts -to [get_clocks clk]
