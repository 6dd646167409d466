# the reference, and the feedback at up to 100 MHz (the ring at 1.6 GHz over N = 16)
create_clock -name reference -period 40 [get_ports ref_clk]
create_clock -name feedback -period 10 [get_ports fb]

# the feedback count crosses into the reference domain in Gray code, and the phase window samples
# the reference on the feedback's edges; neither path has a fixed phase to time
set_clock_groups -asynchronous -group reference -group feedback

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and reset, driven from flip-flops on the reference, 10 ns from its edge at most
set bus_inputs [get_ports {reset_n write address[*] write_data[*]}]
set_input_delay -clock reference -max 10 $bus_inputs
set_input_delay -clock reference -min 0.5 $bus_inputs
set_output_delay -clock reference -max 10 [get_ports {read_data[*]}]
set_output_delay -clock reference -min 0 [get_ports {read_data[*]}]

# codes and switches to the analog blocks, which settle over microseconds
set controls [get_ports {band[*] p[*] preset pd bypass hold locked}]
set_output_delay -clock reference -max 10 $controls
set_output_delay -clock reference -min 0 $controls

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
