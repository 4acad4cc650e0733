# Known-answer tests of the run time table

set here [file dirname [info script]]
source [file join $here .. .. benches lib run_times.tcl]

namespace eval run_times_tests {}

# A run folder whose deck was written at start and whose log at stop
proc run_times_tests::make_run {folder start stop} {
    file mkdir $folder
    foreach {name time} [list run.sp $start run.log $stop] {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $time
    }
}

proc run_times_tests::tree {} {
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] run_times_[pid]_[clock clicks]]
    set base 1700000000
    make_run [file join $root spec calibrate tt] $base [expr {$base + 300}]
    make_run [file join $root spec calibrate tt s1] $base [expr {$base + 240}]
    make_run [file join $root spec bpd ss_cold] $base [expr {$base + 90}]
    make_run [file join $root spec model tt coarse] $base [expr {$base + 120}]
    make_run [file join $root spec model tt fine] $base [expr {$base + 60}]
    make_run [file join $root faults fine_swapped spec fine tt] $base [expr {$base + 30}]
    return $root
}

proc run_times_tests::test_sums_by_bench {} {
    set root [tree]
    set table [run_times::table $root]
    file delete -force $root
    testing::expect_equal [dict get $table calibrate] {2 540} calibrate
    testing::expect_equal [dict get $table bpd] {1 90} bpd
    testing::expect_equal [dict get $table model] {2 180} "model, nested runs"
    testing::expect_equal [dict get $table faults/fine_swapped/fine] {1 30} "fault rerun kept apart"
    set report [run_times::report $table]
    if {![regexp -line {^total\s+14\.0$} $report]} {
        error "total line missing or wrong in:\n$report"
    }
    if {![regexp -line {^calibrate\s+2\s+9\.0$} $report]} {
        error "calibrate line missing or wrong in:\n$report"
    }
}

proc run_times_tests::test_missing_log_fails {} {
    set root [tree]
    file delete [file join $root spec bpd ss_cold run.log]
    set failed [catch {run_times::table $root} message]
    file delete -force $root
    if {!$failed || ![string match "*no log*" $message]} {
        error "a run without its log gave '$message'"
    }
}

proc run_times_tests::test_log_before_deck_fails {} {
    set root [tree]
    file mtime [file join $root spec bpd ss_cold run.log] 1600000000
    set failed [catch {run_times::table $root} message]
    file delete -force $root
    if {!$failed || ![string match "*older than its deck*" $message]} {
        error "a log older than its deck gave '$message'"
    }
}

proc run_times_tests::test_empty_or_missing_folder_fails {} {
    testing::expect_error {run_times::table /nonexistent/signoff} "*no folder*" "missing folder"
    set root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] run_times_empty_[pid]]
    file mkdir $root
    set failed [catch {run_times::table $root} message]
    file delete -force $root
    if {!$failed || ![string match "*no run*" $message]} {
        error "an empty folder gave '$message'"
    }
}

testing::run_namespace run_times_tests
