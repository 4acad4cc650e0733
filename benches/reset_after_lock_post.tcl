#!/usr/bin/env tclsh
# Figures of one reset_after_lock run, from the files its deck wrote in the run folder

source [file join [file dirname [info script]] lib relock.tcl]

set folder [waves::run_folder reset_after_lock_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set figures [relock::figures $table $finals]
} message]} {
    puts stderr "reset_after_lock_post: $message"
    exit 1
}

set names {
    relocked reset_edge_errors missing_edges extra_edges runt_edges edges_counted feedback_edges
    worst_skew_ps reset_delay_ns reset_low_ns code_load_ns locked_cleared detector_on_in_reset
    lock_cycles relock_cycles residual_before_ps residual_ps codes_before codes_in_reset codes_after
}
# Figures that need a relock or a code change are left out without one, and
# said so, because a stand-in number would read as a measurement.
foreach name $names {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    } else {
        puts "$name: not measured in this run"
    }
}
