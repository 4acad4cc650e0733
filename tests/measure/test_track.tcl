# Known-answer tests of the track figures

set here [file dirname [info script]]
source [file join $here .. .. benches lib track.tcl]
source [file join $here .. lib synthetic.tcl]

# Clock edges every 20 ns from 1 ns, REF 3.5 ns after each. Release at 45 ns
# and lock at 151 ns. Each wake holds BPD_EN high for 120 ns from 312 ns
# on, one every 320 ns, and its step lands 40 ns after BPD_EN falls. The
# tile supply droops from 1.70 to 1.65 V between 480 and 680 ns, and the run
# ends 1 ns into the sixth wake. The fine code goes 20, 21, 20, 19, 18, 19.
namespace eval track_tests {
    variable period 20e-9
    variable cycles 96
    variable stop 1913e-9
    variable wake_rises {312e-9 632e-9 952e-9 1272e-9 1592e-9 1912e-9}
    variable wake_falls {432e-9 752e-9 1072e-9 1392e-9 1712e-9 2032e-9}
    variable step_times {472e-9 792e-9 1112e-9 1432e-9 1752e-9}
}

# synthetic::level for long runs: edges sorted, and only those within half a
# ramp of the time are looked at
proc track_tests::level {time rises falls high} {
    return [expr {$high * ([track_tests::ramps $time $rises] - [track_tests::ramps $time $falls])}]
}

proc track_tests::ramps {time edges} {
    set ramp $synthetic::ramp
    set index [lsearch -sorted -real -bisect $edges [expr {$time + $ramp / 2.0}]]
    set sum [expr {double($index + 1)}]
    for {set look $index} {$look >= 0} {incr look -1} {
        set edge [lindex $edges $look]
        if {$edge <= $time - $ramp / 2.0} {
            break
        }
        set sum [expr {$sum - 1.0 + min(1.0, max(0.0, ($time - $edge) / $ramp + 0.5))}]
    }
    return $sum
}

proc track_tests::pulse_script {rises falls high} {
    return [format {track_tests::level $t {%s} {%s} %s} $rises $falls $high]
}

proc track_tests::finals {args} {
    return [dict merge {end_time 1913e-9 vdd 1.8 vdd_drv 1.65 vdd_fb 1.65 range_flag 0 watchdog_flag 0 track_limit 0
        locked_at 151e-9 droop_start 480e-9 droop_end 680e-9 droop_mv 50 interval 16} $args]
}

proc track_tests::supply {time} {
    return [expr {$time < 480e-9 ? 1.7 : ($time < 680e-9 ? 1.7 - 0.05 * ($time - 480e-9) / 200e-9 : 1.65)}]
}

proc track_tests::code {time codes} {
    variable step_times
    set result [lindex $codes 0]
    foreach at $step_times code [lrange $codes 1 end] {
        if {$time >= $at} {
            set result $code
        }
    }
    return $result
}

# Supply in uA: 80 between wakes, 1 mA more while BPD_EN is high and 200 uA
# more for one cycle from 5 ns after it falls
proc track_tests::current {time} {
    variable wake_rises
    variable wake_falls
    set extra [expr {1000.0 * [track_tests::level $time [concat {-1e-9} $wake_rises] [concat {151e-9} $wake_falls] 1.0]}]
    foreach fall $wake_falls {
        if {$time >= $fall + 5e-9 && $time < $fall + 25e-9} {
            set extra [expr {$extra + 200.0}]
        }
    }
    return [expr {80.0 + $extra}]
}

# skews in ps, one per REF edge from edge 0; drop lists edges without CLK_FB
proc track_tests::run {skews codes args} {
    variable period
    variable cycles
    variable stop
    variable wake_rises
    variable wake_falls
    set options [dict merge {drop {}} $args]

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
    set enable_rises [concat {-1e-9} $wake_rises]
    set enable_falls [concat {151e-9} $wake_falls]
    set signals [dict create \
        clk_in [track_tests::pulse_script $clock_rises $clock_falls 1.8] \
        ref [track_tests::pulse_script $reference_rises $reference_falls 1.8] \
        fb [format {expr {[track_tests::level $t {%s} {%s} 1.0] * [track_tests::supply $t]}} $rises $falls] \
        vdd_drv {track_tests::supply $t} \
        rst_n [track_tests::pulse_script {45e-9} {1.0} 1.8] \
        locked [track_tests::pulse_script {151e-9} {1.0} 1.8] \
        bpd_en [track_tests::pulse_script $enable_rises $enable_falls 1.8] \
        coarse {expr {14}} \
        fine "track_tests::code \$t {$codes}" \
        idd {track_tests::current $t}]
    set times [synthetic::corners [concat $clock_rises $clock_falls $reference_rises $reference_falls $rises $falls \
        $enable_rises $enable_falls]]
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + 0.5e-9}]} {
        lappend times $time
    }
    foreach fall $wake_falls {
        lappend times [expr {$fall + 5e-9}] [expr {$fall + 5e-9 - 1e-15}] [expr {$fall + 25e-9}] [expr {$fall + 25e-9 - 1e-15}]
    }
    lappend times 480e-9 680e-9 $stop
    set times [lsort -real -unique [lmap time $times {expr {$time >= 0 && $time <= $stop ? $time : [continue]}}]]
    return [synthetic::table $times $signals]
}

# search 40, then -1 at code 20, 9 after the droop at code 21, 5, 1.5, -2
# and 1.5 at codes 20, 19, 18 and 19
proc track_tests::skews {} {
    set result [lrepeat 8 40]
    lappend result {*}[lrepeat 16 -1]
    lappend result 1 2 3 4 5 6 7 8 8 8
    lappend result 8 9 10 9 9 9
    lappend result {*}[lrepeat 16 5]
    lappend result {*}[lrepeat 16 1.5]
    lappend result {*}[lrepeat 16 -2]
    lappend result {*}[lrepeat 8 1.5]
    return $result
}

proc track_tests::codes {} {
    return {20 21 20 19 18 19}
}

variable track_tests::table [track_tests::run [track_tests::skews] [track_tests::codes]]

proc track_tests::test_known_answer {} {
    variable table
    set figures [track::figures $table [finals]]
    testing::expect_equal [dict get $figures locked] 1 locked
    testing::expect_equal [dict get $figures lock_cycles] 5 lock_cycles
    testing::expect_equal [dict get $figures edges_counted] 92 edges_counted
    testing::expect_equal [dict get $figures track_edge_errors] 0 track_edge_errors
    testing::expect_equal [dict get $figures fine_at_lock] 20 fine_at_lock
    testing::expect_equal [dict get $figures fine_final] 19 fine_final
    testing::expect_equal [dict get $figures track_steps] 5 track_steps
    testing::expect_equal [dict get $figures coarse_moves] 0 coarse_moves
    testing::expect_near [dict get $figures skew_locked_ps] -1.0 0.05 skew_locked_ps
    testing::expect_near [dict get $figures droop_mv] 50.0 0.01 droop_mv
    testing::expect_near [dict get $figures skew_after_droop_ps] 9.0 0.05 skew_after_droop_ps
    testing::expect_equal [dict get $figures track_followed] 1 track_followed
    testing::expect_equal [dict get $figures held_edges] 23 held_edges
    testing::expect_near [dict get $figures track_residual_ps] 2.0 0.05 track_residual_ps
    testing::expect_equal [dict get $figures wakes] 5 wakes
    testing::expect_near [dict get $figures wake_cycles] 6.0 0.01 wake_cycles
    testing::expect_near [dict get $figures wake_lead_ns] 12.5 0.01 wake_lead_ns
}

# 80 uA between wakes; 1 mA for 120 ns and 200 uA for 20 ns make 124 pC a wake
proc track_tests::test_supply_known_answer {} {
    variable table
    set figures [track::figures $table [finals]]
    testing::expect_near [dict get $figures i_between_ua] 80.0 0.01 i_between_ua
    testing::expect_near [dict get $figures q_wake_pc] 124.0 0.1 q_wake_pc
    testing::expect_near [dict get $figures idd_track_16_ua] 467.5 0.05 idd_track_16_ua
    testing::expect_near [dict get $figures idd_track_256_ua] 104.21875 0.01 idd_track_256_ua
    testing::expect_near [dict get $figures idd_track_4096_ua] 81.51367 0.002 idd_track_4096_ua
    testing::expect_near [dict get $figures idd_track_65536_ua] 80.09460 0.002 idd_track_65536_ua
}

# An early tile: the code climbs after the droop and the skews change sign
proc track_tests::test_sign {} {
    set skews [lmap skew [skews] {expr {-$skew}}]
    set figures [track::figures [run $skews {20 19 20 21 22 21}] [finals]]
    testing::expect_near [dict get $figures skew_after_droop_ps] -9.0 0.05 skew_after_droop_ps
    testing::expect_equal [dict get $figures track_followed] 1 track_followed
    testing::expect_equal [dict get $figures fine_final] 21 fine_final
    testing::expect_near [dict get $figures track_residual_ps] 2.0 0.05 track_residual_ps
}

# The largest magnitude wins, first or last among the held edges, either sign
proc track_tests::test_largest_either_order {} {
    foreach {index skew} {72 -3.2 94 2.7} {
        set figures [track::figures [run [lreplace [skews] $index $index $skew] [codes]] [finals]]
        testing::expect_near [dict get $figures track_residual_ps] [expr {abs($skew)}] 0.05 "residual, edge $index"
    }
}

# The held edges start at the last step of following, not earlier
proc track_tests::test_held_window {} {
    set figures [track::figures [run [lreplace [skews] 71 71 6] [codes]] [finals]]
    testing::expect_near [dict get $figures track_residual_ps] 2.0 0.05 "edge before the held window"
}

# Edges count from reset release, through the search as well as tracking
proc track_tests::test_missing_edges {} {
    foreach index {5 50} {
        set figures [track::figures [run [skews] [codes] drop [list $index]] [finals]]
        testing::expect_equal [dict get $figures missing_edges] 1 "missing edge $index"
        testing::expect_equal [dict get $figures track_edge_errors] 1 "errors with edge $index missing"
    }
    set figures [track::figures [run [skews] [codes] drop {1}] [finals]]
    testing::expect_equal [dict get $figures track_edge_errors] 0 "an edge missing before release"
}

# A code that never steps back has not settled, so there is no residual
proc track_tests::test_no_settling {} {
    set figures [track::figures [run [skews] {20 21 20 19 18 17}] [finals]]
    testing::expect_equal [dict get $figures track_followed] 0 track_followed
    testing::expect_equal [dict exists $figures track_residual_ps] 0 "residual without settling"
    set figures [track::figures [run [skews] {20 21 21 21 21 21}] [finals]]
    testing::expect_equal [dict get $figures track_followed] 0 "no step after the droop"
    testing::expect_equal [dict get $figures track_steps] 1 "one step before the droop"
}

proc track_tests::test_no_lock {} {
    variable table
    set unlocked $table
    dict set unlocked locked [lrepeat [llength [dict get $table time]] 0.0]
    set figures [track::figures $unlocked [finals]]
    testing::expect_equal $figures {locked 0} "figures without a lock"
    set figures [track::figures $table [finals range_flag 1.8]]
    testing::expect_equal $figures {locked 0} "figures with the range flag"
}

proc track_tests::test_garbled_input_fails {} {
    variable table
    testing::expect_error {track::figures $table [dict remove [track_tests::finals] droop_start]} \
        "*no final value droop_start*" "final.txt without the droop"
    testing::expect_error {track::figures $table [track_tests::finals droop_end 400e-9]} \
        "*out of order*" "droop ending before it starts"
    testing::expect_error {track::figures [dict remove $table idd] [track_tests::finals]} \
        "*no column idd*" "missing supply column"
    testing::expect_error {track::figures $table [track_tests::finals vdd 0]} \
        "*supplies of*" "zero supply"
}

# The run must go on for the held cycles after the code steps back
proc track_tests::test_run_cut_short_fails {} {
    variable table
    set short [dict create]
    set keep [llength [lmap time [dict get $table time] {expr {$time <= 1800e-9 ? 1 : [continue]}}]]
    dict for {name values} $table {
        dict set short $name [lrange $values 0 [expr {$keep - 1}]]
    }
    testing::expect_error {track::figures $short [track_tests::finals end_time 1800e-9]} \
        "*fewer than 4 cycles after the code stepped back*" "run cut short after the reversal"
}

testing::run_namespace track_tests
