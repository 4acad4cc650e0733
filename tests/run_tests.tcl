#!/usr/bin/env tclsh
# The project's own tests: measurement code and controller sequences

set root [file dirname [file normalize [info script]]]
source [file join $root lib testing.tcl]

foreach test [lsort [glob -directory [file join $root measure] test_*.tcl]] {
    if {[catch {source $test} message]} {
        incr testing::failed
        puts "FAIL [file tail $test]: $message"
    }
}

# controller sequences, in Icarus
set logic [file join $root run_logic.tcl]
if {[catch {exec tclsh $logic 2>@1} output]} {
    set status failed
} else {
    set status ok
}
puts $output
if {![regexp -line {^logic: (\d+) passed, (\d+) failed$} $output -> logic_passed logic_failed]} {
    incr testing::failed
    puts "FAIL logic: the runner printed no closing line"
} else {
    incr testing::passed $logic_passed
    incr testing::failed $logic_failed
    if {$status eq "failed" && $logic_failed == 0} {
        incr testing::failed
        puts "FAIL logic: the runner exited with an error"
    }
}

puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
