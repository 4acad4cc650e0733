# Known-answer tests of the hold figures

set here [file dirname [info script]]
source [file join $here .. .. benches lib hold.tcl]
source [file join $here .. lib synthetic.tcl]

# Clock edges every 20 ns from 1 ns, REF 3.5 ns after each. Release at 45 ns,
# lock at 150 ns, the tile supply from 1.70 to 1.65 V between 230 and 430 ns,
# the bias step at 630 ns and the end at 840 ns. REF edges 8 to 11 are held,
# 22 to 31 drooped and 32 to 41 biased.
namespace eval hold_tests {
    variable period 20e-9
    variable cycles 42
    variable stop 840e-9
}

proc hold_tests::finals {args} {
    return [dict merge {end_time 840e-9 vdd 1.8 vdd_drv 1.65 vdd_fb 1.65 bpd_en 0 range_flag 0 watchdog_flag 0
        locked_at 150e-9 droop_start 230e-9 droop_end 430e-9 step_at 630e-9 droop_mv 50 bias_step_percent 10} $args]
}

proc hold_tests::figures {table args} {
    return [hold::figures $table [finals {*}$args]]
}

proc hold_tests::supply {time} {
    return [expr {$time < 230e-9 ? 1.7 : ($time < 430e-9 ? 1.7 - 0.05 * ($time - 230e-9) / 200e-9 : 1.65)}]
}

# skews in ps, one per REF edge from edge 0; drop lists edges without CLK_FB
proc hold_tests::run {skews args} {
    variable period
    variable cycles
    variable stop
    set options [dict merge {drop {} stop_at {}} $args]
    set stop_at [expr {[dict get $options stop_at] eq {} ? $stop : [dict get $options stop_at]}]

    lassign [synthetic::clock_edges 1e-9 $period $cycles] clock_rises clock_falls
    lassign [synthetic::clock_edges 4.5e-9 $period $cycles] reference_rises reference_falls
    set rises {}
    set falls {}
    set index 0
    foreach skew $skews {
        if {$index ni [dict get $options drop]} {
            set rise [expr {4.5e-9 + $index * $period + $skew * 1e-12}]
            lappend rises $rise
            lappend falls [expr {$rise + $period / 2.0}]
        }
        incr index
    }
    set signals [dict create \
        clk_in [synthetic::pulse_script $clock_rises $clock_falls 1.8] \
        ref [synthetic::pulse_script $reference_rises $reference_falls 1.8] \
        fb [format {expr {[synthetic::level $t {%s} {%s} 1.0] * [hold_tests::supply $t]}} $rises $falls] \
        vdd_drv {hold_tests::supply $t} \
        rst_n [synthetic::pulse_script {45e-9} {1.0} 1.8] \
        locked [synthetic::pulse_script {150e-9} {1.0} 1.8] \
        bpd_en [synthetic::pulse_script {0.0} {150e-9} 1.8]]
    set times [synthetic::corners [concat $clock_rises $clock_falls $reference_rises $reference_falls $rises $falls]]
    for {set time 0.0} {$time <= $stop_at + 1e-15} {set time [expr {$time + 0.5e-9}]} {
        lappend times $time
    }
    lappend times 230e-9 430e-9 $stop_at
    set times [lsort -real -unique [lmap time $times {expr {$time >= 0 && $time <= $stop_at ? $time : [continue]}}]]
    return [synthetic::table $times $signals]
}

# held 5 7 6 6, drooped settling to 15, biased settling to 9
proc hold_tests::skews {} {
    set result [lrepeat 8 40]
    lappend result 5 7 6 6
    lappend result {*}[lrepeat 10 8]
    lappend result 20 12 13 14 15 16 15 15 15 15
    lappend result 12 11 10 10 9 9 9 9 9 9
    return $result
}

proc hold_tests::test_known_answer {} {
    set figures [figures [run [skews]]]
    testing::expect_equal [dict get $figures locked] 1 locked
    testing::expect_near [dict get $figures skew_held_ps] 6.0 0.05 skew_held_ps
    testing::expect_near [dict get $figures skew_drooped_ps] 15.0 0.05 skew_drooped_ps
    testing::expect_near [dict get $figures skew_biased_ps] 9.0 0.05 skew_biased_ps
    testing::expect_near [dict get $figures droop_mv] 50.0 0.01 droop_mv
    testing::expect_near [dict get $figures droop_ps_per_mv] 0.18 0.002 droop_ps_per_mv
    testing::expect_near [dict get $figures bias_ps_per_percent] -0.6 0.01 bias_ps_per_percent
    testing::expect_near [dict get $figures residual_ps] 7.0 0.05 residual_ps
    testing::expect_near [dict get $figures residual_drooped_ps] 20.0 0.05 residual_drooped_ps
    testing::expect_near [dict get $figures residual_biased_ps] 12.0 0.05 residual_biased_ps
    testing::expect_equal [dict get $figures lock_cycles] 5 lock_cycles
    testing::expect_equal [dict get $figures edges_counted] 34 edges_counted
    testing::expect_equal [dict get $figures hold_edge_errors] 0 hold_edge_errors
}

# An early tile after the droop gives a negative sensitivity
proc hold_tests::test_sign {} {
    set skews [lreplace [skews] 28 31 -3 -3 -3 -3]
    set figures [figures [run $skews]]
    testing::expect_near [dict get $figures droop_ps_per_mv] -0.18 0.002 droop_ps_per_mv
    testing::expect_near [dict get $figures bias_ps_per_percent] 1.2 0.01 bias_ps_per_percent
}

# The largest magnitude wins, first or last in its window, either sign
proc hold_tests::test_largest_either_order {} {
    foreach {index skew} {22 -30 31 25} {
        set figures [figures [run [lreplace [skews] $index $index $skew]]]
        testing::expect_near [dict get $figures residual_drooped_ps] [expr {abs($skew)}] 0.05 "drooped residual, edge $index"
    }
}

proc hold_tests::test_missing_edge {} {
    set figures [figures [run [skews] drop {35}]]
    testing::expect_equal [dict get $figures missing_edges] 1 missing_edges
    testing::expect_equal [dict get $figures hold_edge_errors] 1 hold_edge_errors
}

proc hold_tests::test_no_lock {} {
    set figures [figures [run [skews]] locked_at 0]
    testing::expect_equal $figures {locked 0} "figures without a lock"
}

proc hold_tests::test_garbled_input_fails {} {
    set table [run [skews]]
    set finals [dict remove [finals] droop_start]
    testing::expect_error {hold::figures $table $finals} "*no final value droop_start*" "final.txt without the droop"
    testing::expect_error {hold_tests::figures $table step_at 400e-9} "*out of order*" "bias step before the droop ends"
}

testing::run_namespace hold_tests
