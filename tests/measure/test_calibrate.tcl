# Known-answer tests of the calibrate figures

set here [file dirname [info script]]
source [file join $here .. .. benches lib calibrate.tcl]
source [file join $here .. lib synthetic.tcl]

namespace eval calibrate_tests {
    variable period 20e-9
    variable cycles 14
    variable release 45e-9
    variable lock_time 150e-9
    variable stop 285e-9
}

# Base run: REF 3 ns after CLK_IN, CLK_FB at REF plus a skew per cycle
proc calibrate_tests::run {skews_ps args} {
    variable period
    variable cycles
    variable release
    variable lock_time
    variable stop
    set options [dict merge {fb_high 1.7 locked_at {} extra_fb {} drop_fb {}} $args]
    if {[dict get $options locked_at] eq {}} {
        dict set options locked_at $lock_time
    }

    lassign [synthetic::clock_edges 0.5e-9 $period $cycles] clock_rises clock_falls
    lassign [synthetic::clock_edges 3e-9 $period $cycles] reference_rises reference_falls
    set feedback_rises {}
    set feedback_falls {}
    foreach rise $reference_rises fall $reference_falls skew $skews_ps index [lsearch -all $reference_rises *] {
        if {$index in [dict get $options drop_fb]} {
            continue
        }
        lappend feedback_rises [expr {$rise + $skew * 1e-12}]
        lappend feedback_falls [expr {$fall + $skew * 1e-12}]
    }
    foreach extra [dict get $options extra_fb] {
        lappend feedback_rises $extra
        lappend feedback_falls [expr {$extra + 2e-9}]
        set feedback_rises [lsort -real $feedback_rises]
        set feedback_falls [lsort -real $feedback_falls]
    }
    set locked_at [dict get $options locked_at]
    set locked_rises [expr {$locked_at < 0 ? {} : [list $locked_at]}]
    set locked_falls [expr {$locked_at < 0 ? {} : [list 1.0]}]
    set high [dict get $options fb_high]

    set signals [dict create \
        clk_in [synthetic::pulse_script $clock_rises $clock_falls 1.8] \
        ref [synthetic::pulse_script $reference_rises $reference_falls 1.8] \
        fb [synthetic::pulse_script $feedback_rises $feedback_falls $high] \
        rst_n [synthetic::pulse_script [list $release] {1.0} 1.8] \
        locked [synthetic::pulse_script $locked_rises $locked_falls 1.8] \
        idd {expr {fmod($t - 0.5e-9 + 20e-9, 20e-9) < 10e-9 ? 40.0 : 60.0}}]

    # every corner of every edge, the supply's steps, and a coarse fill
    set times [concat \
        [synthetic::corners [concat $clock_rises $clock_falls $reference_rises $reference_falls]] \
        [synthetic::corners [concat $feedback_rises $feedback_falls [list $release] $locked_rises]]]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 0.5e-9}]} {
        lappend times $time [expr {$time + 1e-13}]
    }
    set times [lsort -real -unique [lmap time $times {expr {$time >= 0 && $time <= $stop ? $time : [continue]}}]]
    return [synthetic::table $times $signals]
}

proc calibrate_tests::finals {args} {
    return [dict merge {vdd 1.8 vdd_drv 1.7 bpd_en 0 range_flag 0 watchdog_flag 0 coarse 14 fine 22} $args]
}

# 40 ps late at cycle 3, the first after release, held cycles 8 to 11
proc calibrate_tests::skews {held} {
    return [concat {0 0 80 40 -30 20 -10 5} $held {0 0}]
}

proc calibrate_tests::test_locked_run {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}]] [finals]]
    testing::expect_equal [dict get $figures locked] 1 locked
    testing::expect_near [dict get $figures residual_ps] 12.0 0.05 residual_ps
    testing::expect_near [dict get $figures residual_sq_ps2] 144.0 1.5 residual_sq_ps2
    testing::expect_equal [dict get $figures lock_cycles] 5 lock_cycles
    testing::expect_near [dict get $figures idd_locked_ua] 50.0 0.1 idd_locked_ua
    testing::expect_equal [dict get $figures codes] 1422 codes
}

proc calibrate_tests::test_late_tile_is_positive {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}]] [finals]]
    testing::expect_near [dict get $figures uncal_ps] 40.0 0.05 uncal_ps
}

proc calibrate_tests::test_worst_edge_first_or_last {} {
    foreach held {{-20 5 5 5} {5 5 5 20}} {
        set figures [calibrate::figures [run [skews $held]] [finals]]
        testing::expect_near [dict get $figures residual_ps] 20.0 0.05 "residual of $held"
    }
}

proc calibrate_tests::test_wide_edge_is_not_locked {} {
    set figures [calibrate::figures [run [skews {5 31 7 3}]] [finals]]
    testing::expect_equal [dict get $figures locked] 0 locked
    testing::expect_near [dict get $figures residual_ps] 31.0 0.05 residual_ps
}

proc calibrate_tests::test_lost_edge_is_not_locked {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}] drop_fb {5}] [finals]]
    testing::expect_equal [dict get $figures locked] 0 "locked with a lost edge"
    set figures [calibrate::figures [run [skews {5 -12 7 3}] extra_fb {116e-9}] [finals]]
    testing::expect_equal [dict get $figures locked] 0 "locked with an extra edge"
}

proc calibrate_tests::test_flags_read_no_lock {} {
    foreach flag {range_flag watchdog_flag} {
        set figures [calibrate::figures [run [skews {5 -12 7 3}]] [finals $flag 1.8]]
        testing::expect_equal [dict get $figures locked] 0 "locked with $flag"
        testing::expect_equal [dict get $figures lock_cycles] 104 "lock_cycles with $flag"
    }
}

proc calibrate_tests::test_never_locked {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}] locked_at -1] [finals bpd_en 1.8]]
    testing::expect_equal [dict get $figures locked] 0 locked
    testing::expect_equal [dict get $figures lock_cycles] 104 lock_cycles
}

proc calibrate_tests::test_detector_left_on {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}]] [finals bpd_en 1.8]]
    testing::expect_equal [dict get $figures locked] 0 locked
}

proc calibrate_tests::test_short_swing {} {
    set figures [calibrate::figures [run [skews {5 -12 7 3}] fb_high 1.5] [finals]]
    testing::expect_equal [dict get $figures locked] 0 locked
}

proc calibrate_tests::test_missing_final_value {} {
    set finals [dict remove [finals] vdd_drv]
    testing::expect_error {calibrate::figures [calibrate_tests::run [calibrate_tests::skews {5 -12 7 3}]] $finals} "*vdd_drv*" "missing vdd_drv"
}

proc calibrate_tests::test_missing_column {} {
    set table [dict remove [run [skews {5 -12 7 3}]] ref]
    testing::expect_error {calibrate::figures $table [calibrate_tests::finals]} "*no column ref*" "missing ref"
}

testing::run_namespace calibrate_tests
