# Delay per code of the range and fine benches, and the figures over it

source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] codes.tcl]

namespace eval paths {}

# Delay in ps from the first input edge of each measured cycle (from 1 ns
# before its reference edge) to the first output edge after it. Returns a dict {coarse fine} -> delay.
proc paths::delays {cycles input_edges output_edges} {
    set result [dict create]
    set index 0
    foreach cycle $cycles {
        lassign $cycle coarse fine measured
        if {$measured} {
            set edge [codes::edge_time $index]
            set start [lindex [waves::after $input_edges [expr {$edge - 1e-9}]] 0]
            if {$start eq {} || $start > $edge + $codes::period / 2.0} {
                error "paths: no input edge in the first half of cycle $index"
            }
            set stop [lindex [waves::after $output_edges $start] 0]
            if {$stop eq {} || $stop - $start > $codes::period} {
                error "paths: no output edge within a period of cycle $index"
            }
            dict set result [list $coarse $fine] [expr {($stop - $start) * 1e12}]
        }
        incr index
    }
    return $result
}

proc paths::delay {delays coarse fine} {
    if {![dict exists $delays [list $coarse $fine]]} {
        error "paths: no delay measured at coarse $coarse fine $fine"
    }
    return [dict get $delays [list $coarse $fine]]
}

# Range figures of the tile path
proc paths::range_figures {delays} {
    set middle [paths::delay $delays 16 16]
    set largest_step 0.0
    for {set coarse 0} {$coarse < 31} {incr coarse} {
        set step [expr {abs([paths::delay $delays [expr {$coarse + 1}] 16] - [paths::delay $delays $coarse 16])}]
        set largest_step [expr {max($largest_step, $step)}]
    }
    if {$largest_step <= 0} {
        error "paths: the coarse code moves nothing"
    }
    set fine_up [expr {[paths::delay $delays 16 31] - $middle}]
    set fine_down [expr {$middle - [paths::delay $delays 16 0]}]
    return [dict create \
        earlier_ps [expr {$middle - [paths::delay $delays 0 0]}] \
        later_ps [expr {[paths::delay $delays 31 31] - $middle}] \
        largest_coarse_step_ps $largest_step \
        fine_to_coarse [expr {($fine_up + $fine_down) / $largest_step}] \
        fine_half_to_coarse [expr {min($fine_up, $fine_down) / $largest_step}]]
}

# Step figures of the fine line, at coarse 16
proc paths::fine_figures {delays} {
    set steps {}
    for {set fine 0} {$fine < 31} {incr fine} {
        lappend steps [expr {[paths::delay $delays 16 [expr {$fine + 1}]] - [paths::delay $delays 16 $fine]}]
    }
    return [dict create \
        max_step_ps [tcl::mathfunc::max {*}$steps] \
        min_step_ps [tcl::mathfunc::min {*}$steps] \
        range_ps [expr {[paths::delay $delays 16 31] - [paths::delay $delays 16 0]}] \
        steps_ps $steps]
}
