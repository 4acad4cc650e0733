#!/usr/bin/env tclsh
# Figures of one track run, from the files its deck wrote in the run folder

source [file join [file dirname [info script]] lib track.tcl]

set folder [waves::run_folder track_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set figures [track::figures $table $finals]
} message]} {
    puts stderr "track_post: $message"
    exit 1
}

# A figure that the run could not give is left out and said so, because a
# stand-in number would read as a measurement.
foreach name {
    locked lock_cycles track_limit edges_counted missing_edges extra_edges runt_edges track_edge_errors
    fine_at_lock fine_final track_steps coarse_moves skew_locked_ps droop_mv skew_after_droop_ps
    track_followed held_edges track_residual_ps
    wakes wake_cycles wake_lead_ns i_between_ua q_wake_pc
    idd_track_16_ua idd_track_256_ua idd_track_4096_ua idd_track_65536_ua
} {
    if {[dict exists $figures $name]} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    } else {
        puts "$name: not measured in this run"
    }
}
