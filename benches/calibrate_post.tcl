#!/usr/bin/env tclsh
# Figures of one calibrate run, from the files its deck wrote in the run folder

source [file join [file dirname [info script]] lib calibrate.tcl]

set folder [waves::run_folder calibrate_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set figures [calibrate::figures $table $finals]
} message]} {
    puts stderr "calibrate_post: $message"
    exit 1
}

foreach name {locked residual_ps residual_sq_ps2 lock_cycles idd_locked_ua uncal_ps codes coarse_code fine_code} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
puts "held skews (ps): [join [lmap skew [dict get $figures held_skews_ps] {format %.2f $skew}] {, }]"
