current_design refresh_sequencer

create_clock -name clk -period 20 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set user_inputs [get_ports {por_n rst_n req we addr[*] din[*]}]
set macro_outputs [get_ports {ce we_core ref_core a[*] d[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $user_inputs

# Each macro input drives the D pin of one of its registers (cells/dff.spice), 3.9 fF from the charge
# of a 1.8 V step with the master open (ngspice, tt). 5 fF leaves room for the wire inside the core.
set_load 0.005 $macro_outputs
set_load 0.010 [get_ports ready]

# The kit's Liberty sets no fanout limit, so the usual one for sky130_fd_sc_hd is set here, and the
# flow repairs any net above it.
set_max_fanout 10 [current_design]

source /opt/signoff/sdc.tcl

# user side
# The user's registers sit on the same clock tree, so their budgets count from the mean arrival.
# Inputs leave the user's logic 16.5 ns into the cycle at the latest (the testbenches drive them 5 ns
# after the edge), and no earlier than a register's clock-to-Q. 16.5 ns is the latest at which every
# input path meets setup at the slow corner, less 0.1 ns, rounded down to a multiple of 0.5 ns. The
# clock gate of the write data needs its enable only before the rising edge, so REQ and WE get the
# same budget. READY leaves the user's logic half a cycle, and its registers hold for under 0.1 ns.
set user_clock [at_mean_arrival clk]
set_input_delay {*}$user_clock -max 16.5 $user_inputs
set_input_delay {*}$user_clock -min 0.2 $user_inputs
set_output_delay {*}$user_clock -max 10.0 [get_ports ready]
set_output_delay {*}$user_clock -min -0.1 [get_ports ready]

# macro side
# The macro's CLK comes straight from the clock source, so these count from the clock at the port
# and not from the tree. Its setup time is -0.141 ns (ff_hot, the largest of the five corners),
# so the outputs may still move 0.141 ns after CLK rises. Its hold time is 0.399 ns (ss_cold, the
# largest of the five), so every output must hold until 0.399 ns after CLK rises. Every pin of the
# macro gave the same figures at each corner.
set_output_delay -clock clk -max -0.141 $macro_outputs
set_output_delay -clock clk -min -0.399 $macro_outputs
