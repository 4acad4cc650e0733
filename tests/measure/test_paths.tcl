# Known-answer tests of the range and fine figures

set here [file dirname [info script]]
source [file join $here .. .. benches lib paths.tcl]

namespace eval paths_tests {
    variable benches [file normalize [file join [file dirname [info script]] .. .. benches]]
}

# Linear path with one wide coarse step between from and from+1
proc paths_tests::linear {wide_from} {
    set delays [dict create]
    for {set coarse 0} {$coarse <= 31} {incr coarse} {
        foreach fine {0 16 31} {
            set delay [expr {3000.0 + 24.0 * ($coarse - 16) + 2.5 * ($fine - 16)}]
            if {$coarse > $wide_from} {
                set delay [expr {$delay + 16.0}]
            }
            dict set delays [list $coarse $fine] $delay
        }
    }
    return $delays
}

proc paths_tests::test_range_known_answer {} {
    set figures [paths::range_figures [linear 20]]
    testing::expect_near [dict get $figures earlier_ps] 424.0 1e-6 earlier_ps
    testing::expect_near [dict get $figures later_ps] 413.5 1e-6 later_ps
    testing::expect_near [dict get $figures largest_coarse_step_ps] 40.0 1e-6 largest_coarse_step_ps
    testing::expect_near [dict get $figures fine_to_coarse] 1.9375 1e-6 fine_to_coarse
    testing::expect_near [dict get $figures fine_half_to_coarse] 0.9375 1e-6 fine_half_to_coarse
}

proc paths_tests::test_wide_step_at_either_end {} {
    foreach wide {0 30} {
        set figures [paths::range_figures [linear $wide]]
        testing::expect_near [dict get $figures largest_coarse_step_ps] 40.0 1e-6 "wide step after $wide"
    }
}

proc paths_tests::test_missing_code_fails {} {
    set delays [dict remove [linear 20] {31 31}]
    testing::expect_error {paths::range_figures $delays} "*coarse 31 fine 31*" "missing code"
}

proc paths_tests::test_fine_steps {} {
    set delays [dict create]
    set delay 1000.0
    for {set fine 0} {$fine <= 31} {incr fine} {
        dict set delays [list 16 $fine] $delay
        set step [expr {$fine == 7 ? -0.5 : ($fine == 20 ? 4.0 : 2.5)}]
        set delay [expr {$delay + $step}]
    }
    set figures [paths::fine_figures $delays]
    testing::expect_near [dict get $figures min_step_ps] -0.5 1e-6 min_step_ps
    testing::expect_near [dict get $figures max_step_ps] 4.0 1e-6 max_step_ps
    testing::expect_near [dict get $figures range_ps] [expr {29 * 2.5 - 0.5 + 4.0}] 1e-6 range_ps
}

# Edges of a synthetic run: input 0.1 ns after each reference edge, output a
# code-dependent delay later
proc paths_tests::test_delays_from_edges {} {
    set cycles [codes::fine_sequence]
    set inputs {}
    set outputs {}
    set index 0
    foreach cycle $cycles {
        set start [expr {[codes::edge_time $index] + 0.1e-9}]
        lappend inputs $start
        lappend outputs [expr {$start + (500.0 + 3.0 * [lindex $cycle 1]) * 1e-12}]
        incr index
    }
    set delays [paths::delays $cycles $inputs $outputs]
    testing::expect_near [paths::delay $delays 16 0] 500.0 1e-3 "delay at fine 0"
    testing::expect_near [paths::delay $delays 16 31] 593.0 1e-3 "delay at fine 31"
    testing::expect_error {paths::delays $cycles $inputs [lrange $outputs 0 end-1]} "*no output edge*" "lost output edge"
}

proc paths_tests::test_committed_tables_are_current {} {
    variable benches
    foreach {name sequence} {range range_sequence fine fine_sequence} {
        set channel [open [file join $benches $name.codes] r]
        set committed [read $channel]
        close $channel
        testing::expect_equal $committed [codes::source_table [codes::$sequence]] "$name.codes"
    }
}

testing::run_namespace paths_tests
