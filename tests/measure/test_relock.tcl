# Known-answer tests of the reset-after-lock figures

set here [file dirname [info script]]
source [file join $here .. .. benches lib relock.tcl]
source [file join $here .. lib synthetic.tcl]

# Clock edges every 20 ns from 1 ns, REF 3.5 ns after each. Power-up release
# at 45 ns and lock at 150 ns, reset from 244 ns (3 ns after the clock edge at
# 241 ns) to 284 ns, codes loaded at 251.2 ns, relock at 430 ns.
namespace eval relock_tests {
    variable period 20e-9
    variable cycles 27
    variable release 45e-9
    variable lock_time 150e-9
    variable assertion 244e-9
    variable reset_release 284e-9
    variable load 251.2e-9
    variable relock_time 430e-9
    variable stop 530e-9
}

proc relock_tests::reference_edge {index} {
    variable period
    return [expr {4.5e-9 + $index * $period}]
}

# CLK_FB pulses as {rise fall high}: one per REF edge at the given skews,
# less the dropped ones, plus the added ones
proc relock_tests::feedback {skews_ps drop added} {
    variable period
    set result {}
    set index 0
    foreach skew $skews_ps {
        if {$index ni $drop} {
            set rise [expr {[reference_edge $index] + $skew * 1e-12}]
            lappend result [list $rise [expr {$rise + $period / 2.0}] 1.7]
        }
        incr index
    }
    return [concat $result $added]
}

proc relock_tests::pulse_sum {pulses} {
    set terms [lmap pulse $pulses {
        lassign $pulse rise fall high
        format {[synthetic::level $t %s %s %s]} $rise $fall $high
    }]
    return "expr {[join $terms +]}"
}

proc relock_tests::run {skews_ps args} {
    variable period
    variable cycles
    variable release
    variable lock_time
    variable assertion
    variable reset_release
    variable load
    variable relock_time
    variable stop
    set options [dict merge {drop {} added {} relock_at {} assert_at {} stop_at {}} $args]
    foreach {name default} [list relock_at $relock_time assert_at $assertion stop_at $stop] {
        if {[dict get $options $name] eq {}} {
            dict set options $name $default
        }
    }
    set relock_at [dict get $options relock_at]
    set assert_at [dict get $options assert_at]
    set stop_at [dict get $options stop_at]

    lassign [synthetic::clock_edges 1e-9 $period $cycles] clock_rises clock_falls
    lassign [synthetic::clock_edges 4.5e-9 $period $cycles] reference_rises reference_falls
    set pulses [feedback $skews_ps [dict get $options drop] [dict get $options added]]
    set feedback_edges [concat {*}[lmap pulse $pulses {lrange $pulse 0 1}]]

    set reset_rises [list $release]
    set reset_falls [list $assert_at]
    if {$assert_at < 1.0} {
        lappend reset_rises $reset_release
        lappend reset_falls 1.0
    }
    set locked_rises [list $lock_time]
    set locked_falls [list [expr {$assert_at + 50e-12}]]
    if {$relock_at < 1.0} {
        lappend locked_rises $relock_at
        lappend locked_falls 1.0
    }
    set coarse [format {expr {$t < %s ? 14 : ($t < %s ? 16 : 15)}} $load [expr {$relock_at - 10e-9}]]
    set fine [format {expr {$t < %s ? 22 : ($t < %s ? 16 : 20)}} $load [expr {$relock_at - 10e-9}]]

    set signals [dict create \
        clk_in [synthetic::pulse_script $clock_rises $clock_falls 1.8] \
        ref [synthetic::pulse_script $reference_rises $reference_falls 1.8] \
        fb [pulse_sum $pulses] \
        rst_n [synthetic::pulse_script $reset_rises $reset_falls 1.8] \
        locked [synthetic::pulse_script $locked_rises $locked_falls 1.8] \
        bpd_en [synthetic::pulse_script [list $assert_at] [list $relock_at] 1.8] \
        coarse $coarse \
        fine $fine]

    # every corner of every edge, the code steps, and a coarse fill
    set times [concat \
        [synthetic::corners [concat $clock_rises $clock_falls $reference_rises $reference_falls $feedback_edges]] \
        [synthetic::corners [concat $reset_rises $reset_falls $locked_rises $locked_falls]] \
        [list $load [expr {$relock_at - 10e-9}]]]
    for {set time 0.0} {$time <= $stop_at} {set time [expr {$time + 0.5e-9}]} {
        lappend times $time
    }
    set times [lsort -real -unique [lmap time $times {expr {$time >= 0 && $time <= $stop_at ? $time : [continue]}}]]
    return [synthetic::table $times $signals]
}

proc relock_tests::finals {args} {
    return [dict merge {vdd 1.8 vdd_drv 1.7 bpd_en 0 range_flag 0 watchdog_flag 0} $args]
}

# 26 REF edges: held 8 to 11 before the reset, counted 12 to 25 from the
# reset, held 22 to 25 after the relock
proc relock_tests::skews {} {
    return {0 0 80 40 -30 20 -10 5 5 -12 7 3 2 80 80 80 60 40 20 -5 10 -4 6 -9 1 3}
}

proc relock_tests::test_clean_run {} {
    set figures [relock::figures [run [skews]] [finals]]
    testing::expect_equal [dict get $figures relocked] 1 relocked
    testing::expect_equal [dict get $figures reset_edge_errors] 0 reset_edge_errors
    testing::expect_equal [dict get $figures edges_counted] 14 edges_counted
    testing::expect_equal [dict get $figures feedback_edges] 14 feedback_edges
    testing::expect_near [dict get $figures reset_delay_ns] 3.0 0.01 reset_delay_ns
    testing::expect_near [dict get $figures reset_low_ns] 40.0 0.01 reset_low_ns
    testing::expect_near [dict get $figures code_load_ns] 10.2 0.01 code_load_ns
    testing::expect_equal [dict get $figures lock_cycles] 5 lock_cycles
    testing::expect_equal [dict get $figures relock_cycles] 7 relock_cycles
    testing::expect_near [dict get $figures residual_before_ps] 12.0 0.05 residual_before_ps
    testing::expect_near [dict get $figures residual_ps] 9.0 0.05 residual_ps
    testing::expect_near [dict get $figures worst_skew_ps] 80.0 0.05 worst_skew_ps
    testing::expect_equal [dict get $figures codes_before] 1422 codes_before
    testing::expect_equal [dict get $figures codes_in_reset] 1616 codes_in_reset
    testing::expect_equal [dict get $figures codes_after] 1520 codes_after
}

proc relock_tests::test_early_edge_is_negative {} {
    set skews [lreplace [skews] 13 15 -90 -80 -80]
    set figures [relock::figures [run $skews] [finals]]
    testing::expect_near [dict get $figures worst_skew_ps] -90.0 0.05 worst_skew_ps
}

proc relock_tests::test_worst_edge_first_or_last {} {
    foreach {index skew} {12 120 25 -130} {
        set figures [relock::figures [run [lreplace [skews] $index $index $skew]] [finals]]
        testing::expect_near [dict get $figures worst_skew_ps] $skew 0.05 "worst skew at edge $index"
    }
}

proc relock_tests::test_missing_edge {} {
    set figures [relock::figures [run [skews] drop {15}] [finals]]
    testing::expect_equal [dict get $figures missing_edges] 1 missing_edges
    testing::expect_equal [dict get $figures reset_edge_errors] 1 reset_edge_errors
    testing::expect_equal [dict get $figures feedback_edges] 13 feedback_edges
}

# The edge at 324.5 ns falls at 330.5 ns, and a second one rises at 332.5 ns
proc relock_tests::test_extra_edge {} {
    set split [list [list 324.5e-9 330.5e-9 1.7] [list 332.5e-9 338.5e-9 1.7]]
    set figures [relock::figures [run [lreplace [skews] 16 16 0] drop {16} added $split] [finals]]
    testing::expect_equal [dict get $figures extra_edges] 1 extra_edges
    testing::expect_equal [dict get $figures runt_edges] 0 runt_edges
    testing::expect_equal [dict get $figures reset_edge_errors] 1 reset_edge_errors
}

proc relock_tests::test_runts {} {
    # short pulse of full swing while CLK_FB is low
    set figures [relock::figures [run [skews] added {{337e-9 339e-9 1.7}}] [finals]]
    testing::expect_equal [dict get $figures runt_edges] 1 "short pulse"
    testing::expect_equal [dict get $figures missing_edges] 0 "short pulse, missing"

    # full width, but short of 90 % of VDD_DRV, in place of an edge
    set figures [relock::figures [run [skews] drop {16} added {{324.5e-9 334.5e-9 1.3}}] [finals]]
    testing::expect_equal [dict get $figures runt_edges] 1 "low pulse"
    testing::expect_equal [dict get $figures reset_edge_errors] 2 "low pulse, errors"

    # bump through 10 % that never reaches the middle
    set figures [relock::figures [run [skews] added {{337e-9 341e-9 0.5}}] [finals]]
    testing::expect_equal [dict get $figures runt_edges] 1 "bump"

    # a bump below 10 % is no pulse
    set figures [relock::figures [run [skews] added {{337e-9 341e-9 0.15}}] [finals]]
    testing::expect_equal [dict get $figures reset_edge_errors] 0 "small bump"
}

# A dip through the middle splits an edge in two
proc relock_tests::test_split_edge {} {
    set dip [list [list 326e-9 327e-9 -1.0]]
    set figures [relock::figures [run [skews] added $dip] [finals]]
    testing::expect_equal [dict get $figures reset_edge_errors] 2 reset_edge_errors

    # a dip below 90 % that stays above the middle is a runt as well
    set dip [list [list 326e-9 327e-9 -0.6]]
    set figures [relock::figures [run [skews] added $dip] [finals]]
    testing::expect_equal [dict get $figures runt_edges] 1 "shallow dip"
}

proc relock_tests::test_no_relock {} {
    set figures [relock::figures [run [skews] relock_at 2.0] [finals bpd_en 1.8]]
    testing::expect_equal [dict get $figures relocked] 0 relocked
    if {[dict exists $figures relock_cycles] || [dict exists $figures residual_ps]} {
        error "relock figures given without a relock"
    }
}

proc relock_tests::test_flag_is_no_relock {} {
    foreach flag {range_flag watchdog_flag} {
        set figures [relock::figures [run [skews]] [finals $flag 1.8]]
        testing::expect_equal [dict get $figures relocked] 0 "relocked with $flag"
    }
}

proc relock_tests::test_garbled_runs_fail {} {
    testing::expect_error {relock::figures [dict remove [relock_tests::run [relock_tests::skews]] bpd_en] [relock_tests::finals]} \
        "*no column bpd_en*" "missing column"
    testing::expect_error {relock::figures [relock_tests::run [relock_tests::skews] assert_at 2.0] [relock_tests::finals]} \
        "*never asserted*" "no reset"
    testing::expect_error {relock::figures [relock_tests::run [relock_tests::skews] stop_at 510e-9] [relock_tests::finals]} \
        "*ends inside*" "short run"
    testing::expect_error {relock::figures [relock_tests::run [relock_tests::skews]] [dict remove [relock_tests::finals] vdd_drv]} \
        "*vdd_drv*" "missing final value"
}

proc relock_tests::test_lost_reference_edge_fails {} {
    set table [run [skews]]
    set times [dict get $table time]
    dict set table ref [lmap time $times value [dict get $table ref] {
        expr {$time > 362e-9 && $time < 376e-9 ? 0.0 : $value}
    }]
    testing::expect_error {relock::figures $table [relock_tests::finals]} "*not one period apart*" "lost REF edge"
}

testing::run_namespace relock_tests
