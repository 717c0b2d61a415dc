# OpenSTA infers a gating check only on a plain AND or OR, and the kit's clock gate has setup and
# hold arcs from GATE to CLK instead, so the paths into every GATE pin are timed on their own.
proc clock_gate_pins {} {
    set pins {}
    foreach cell [get_cells *] {
        if {![string match sky130_fd_sc_hd__dlclkp* [get_property $cell ref_name]]} continue
        set pin [get_pins -quiet -of_objects $cell -filter "lib_pin_name == GATE"]
        if {![llength $pin]} { error "clock gate [get_full_name $cell] has no GATE pin" }
        lappend pins $pin
    }
    if {![llength $pins]} { error "no sky130_fd_sc_hd__dlclkp clock gate in the block" }
    return $pins
}

proc gate_slack {pins corner side} {
    set worst ""
    foreach pin $pins {
        report_checks -to $pin -path_delay $side -corner $corner -fields {slew cap} -digits 3
        set paths [find_timing_paths -to $pin -path_delay $side -corner $corner -group_path_count 100]
        if {![llength $paths]} { error "no $side path ends at [get_full_name $pin] at the $corner corner" }
        foreach path $paths {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
    }
    return $worst
}

# a port left out of the constraints is untimed, and drops out of every slack without a word
proc constraints_complete {} {
    set problems [string trim [captured check_setup -verbose]]
    if {$problems ne ""} { error "check_setup: $problems" }
}

# limits
# The worst pin of each limit shows that the limit exists at the corner, and the violators are
# counted against it, so a check with no limit or an unread report stops the run.
proc captured {args} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    if {$failed} { error $message }
    puts -nonewline $text
    return $text
}

proc limit_rows {text} {
    set rows {}
    set check ""
    foreach line [split $text "\n"] {
        if {[regexp {^max (slew|capacitance|fanout)$} [string trim $line] -> check]} continue
        if {[regexp {\((MET|VIOLATED)\)\s*$} $line -> state]} {
            if {$check eq ""} { error "limit report row outside a section: $line" }
            dict lappend rows $check $state
        }
    }
    return $rows
}

proc limit_counts {worst_text every_text corner} {
    set worst [limit_rows $worst_text]
    set every [limit_rows $every_text]
    set counts {}
    foreach check {slew capacitance fanout} {
        if {![dict exists $worst $check] || [llength [dict get $worst $check]] != 1} {
            error "no max $check limit reported at the $corner corner"
        }
        set rows [expr {[dict exists $every $check] ? [dict get $every $check] : {}}]
        if {"MET" in $rows} { error "a met max $check check among the violators at the $corner corner" }
        set count [llength $rows]
        if {([dict get $worst $check] eq "VIOLATED") != ($count > 0)} {
            error "max $check at the $corner corner: worst pin and violators disagree"
        }
        dict set counts $check $count
    }
    return $counts
}

proc limit_violations {corner} {
    set checks {-max_slew -max_capacitance -max_fanout}
    set worst [captured report_check_types {*}$checks -corner $corner]
    set every [captured report_check_types {*}$checks -corner $corner -violators -max_count 100000]
    return [limit_counts $worst $every $corner]
}
