current_design refresh_sequencer

create_clock -name clk -period 20 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set user_inputs [get_ports {rst_n req we addr[*] din[*]}]
set macro_outputs [get_ports {ce we_core ref_core a[*] d[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $user_inputs

# Each macro input drives the D pin of one of its registers (cells/dff.spice), 3.9 fF from the charge
# of a 1.8 V step with the master open (ngspice, tt). 5 fF leaves room for the wire inside the core.
set_load 0.005 $macro_outputs
set_load 0.010 [get_ports ready]

source /opt/signoff/sdc.tcl

# user side
# The user's registers sit on the same clock tree, so their budgets count from the mean arrival.
# Inputs leave the user's logic 8 ns into the cycle at the latest (the testbenches drive them 5 ns
# after the edge), so REQ and WE reach the enable latch of the write data before it opens at the
# falling edge, and no earlier than a register's clock-to-Q. READY leaves the user's logic half a
# cycle, and its registers hold for under 0.1 ns.
set user_clock [at_mean_arrival clk]
set_input_delay {*}$user_clock -max 8.0 $user_inputs
set_input_delay {*}$user_clock -min 0.2 $user_inputs
set_output_delay {*}$user_clock -max 10.0 [get_ports ready]
set_output_delay {*}$user_clock -min -0.1 [get_ports ready]

# macro side
# The macro's CLK comes straight from the clock source, so these count from the clock at the port
# and not from the tree. Its setup time is -0.141 ns (ff_hot, the larger of ss_cold and ff_hot),
# so the outputs may still move 0.141 ns after CLK rises. Its hold time is 0.399 ns (ss_cold, the
# larger of the two), so every output must hold until 0.399 ns after CLK rises.
set_output_delay -clock clk -max -0.141 $macro_outputs
set_output_delay -clock clk -min -0.399 $macro_outputs
