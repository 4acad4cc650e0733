#!/usr/bin/env tclsh
# Minutes of the ngspice runs below sign-off folders, by bench

source [file join [file dirname [info script]] lib run_times.tcl]

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh benches/run_times.tcl SIGNOFF_FOLDER ..."
    exit 2
}
foreach root $argv {
    if {[catch {run_times::report [run_times::table $root]} report]} {
        puts stderr "run_times: $report"
        exit 1
    }
    puts "== $root: wall minutes of each single-thread ngspice run, deck written to log closed"
    puts $report
}
