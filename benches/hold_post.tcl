#!/usr/bin/env tclsh
# Figures of one hold run, from the files its deck wrote in the run folder

source [file join [file dirname [info script]] lib hold.tcl]

set folder [waves::run_folder hold_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set figures [hold::figures $table $finals]
} message]} {
    puts stderr "hold_post: $message"
    exit 1
}

# Without a lock there is nothing to hold, and a stand-in number would read
# as a measurement, so the other figures are left out and said so.
foreach name {
    locked lock_cycles residual_ps skew_held_ps droop_mv skew_drooped_ps residual_drooped_ps droop_ps_per_mv
    skew_biased_ps residual_biased_ps bias_ps_per_percent edges_counted missing_edges extra_edges runt_edges
    hold_edge_errors
} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    } else {
        puts "$name: not measured in this run"
    }
}
