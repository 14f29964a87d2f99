# Search logic constraints

source /opt/signoff/sdc.tcl

# 50 MHz search clock
create_clock -name clk -period 20.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The clock arrives from outside the macro, so leave room for its jitter.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate late paths up and early paths down by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
# clk and en come from outside the macro, and comp from the last inverter of its pin buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports comp]

# Every output drives a pin buffer, whose first stage is one sg13g2_inv_1 (2.7 fF), plus its wire.
set_load 0.005 [all_outputs]

# Port delays from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# comp is read on the rising edge half a cycle after the strobe rises on the falling edge.
# Its latch holds the decision from the strobe onwards, so the budget counts from the falling edge:
# 1.5 ns for the strobe to its pin (the strobe budget below), 1.0 ns through the two pin buffers
# and the comparator's 5.0 ns decision limit. It cannot change before the strobe, so -min is 0.
set_input_delay {*}$outside -clock_fall -max 7.5 [get_ports comp]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports comp]

# strobe must reach its pin within 1.5 ns of its falling edge, the share that the comp budget assumes.
set_output_delay {*}$outside -clock_fall -max 18.5 [get_ports strobe]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports strobe]

# code drives the tail DAC, which must settle within its 10 ns limit in the rest of the cycle.
# The strobe that reads the result comes at least 3.5 cycles later.
set_output_delay {*}$outside -max 10.0 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*]}]

# done and railed leave the macro and are read on the same clock, half a cycle being left
# for the pin buffer, the route and the reader's setup. The reader's hold is taken as zero.
set_output_delay {*}$outside -max 10.0 [get_ports {done railed}]
set_output_delay {*}$outside -min 0.0 [get_ports {done railed}]

# en is asynchronous and only clears the two synchroniser stages.
# Its zero input delay just marks the port as constrained, because the two exceptions replace
# both of its checks. The bound keeps the clear prompt, and the removal check is dropped because
# the synchroniser absorbs a release near the clock edge.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports en]
set_false_path -hold -from [get_ports en]
