source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(RESULTS_DIR)/6_final.spef

source [file join [file dirname [info script]] sta_checks.tcl]
constraints_complete
set gate_pins [clock_gate_pins]

set lines {}
foreach corner $::env(CORNERS) {
    foreach {side figure} {max setup_slack_ns min hold_slack_ns} {
        report_checks -path_delay $side -corner $corner -fields {slew cap} -digits 3
        lappend lines [format "%s %s %.4f" $corner $figure [worst_slack -corner $corner -$side]]
    }

    # clock gates
    foreach {side figure} {max gate_setup_slack_ns min gate_hold_slack_ns} {
        lappend lines [format "%s %s %.4f" $corner $figure [gate_slack $gate_pins $corner $side]]
    }

    # user input budget
    report_checks -from $::user_inputs -path_delay max -corner $corner -fields {slew cap} -digits 3

    # electrical limits
    dict for {check count} [limit_violations $corner] {
        lappend lines [format "%s %s_violations %d" $corner $check $count]
    }
}

# antennas of the final database
set antenna_nets [check_antennas -report_file $::env(ANTENNA_LOG)]
if {![string is integer -strict $antenna_nets]} { error "check_antennas gave '$antenna_nets', not a count" }

set report [open $::env(CORNER_REPORT) w]
puts $report [join $lines "\n"]
close $report
set report [open $::env(ANTENNA_REPORT) w]
puts $report "antenna_violations $antenna_nets"
close $report

# cells of the routed block, physical-only ones (tap, fill, decap) apart
set counts [dict create]
set kinds [dict create]
set area [dict create logic 0.0 physical 0.0]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    set kind [expr {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match *decap* $name] ? "physical" : "logic"}]
    dict incr counts $name
    dict set kinds $name $kind
    dict set area $kind [expr {[dict get $area $kind] + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set total [dict create logic 0 physical 0]
dict for {name count} $counts { dict incr total [dict get $kinds $name] $count }

set die [[ord::get_db_block] getDieArea]
set report [open $::env(CELL_REPORT) w]
puts $report [format "cells %d" [dict get $total logic]]
puts $report [format "physical_cells %d" [dict get $total physical]]
puts $report [format "cell_area_um2 %.1f" [dict get $area logic]]
puts $report [format "die_area_um2 %.1f" [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]
foreach name [lsort [dict keys $counts]] {
    puts $report [format "master %s %s %d" $name [dict get $kinds $name] [dict get $counts $name]]
}
close $report
