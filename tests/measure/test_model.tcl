# Known-answer tests of the model tables, the sweep judgement and the tracking runs

set here [file dirname [info script]]
source [file join $here .. .. model lib tables.tcl]
source [file join $here .. .. model lib sweep.tcl]
source [file join $here .. .. model lib tracking.tcl]
source [file join $here .. lib synthetic.tcl]

namespace eval model_tests {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests model]
}

# Synthetic whole-channel run: every net rises a known time after the one
# before it, the coarse line by 25 ps a code and the fine line by 2.5 ps
proc model_tests::channel_run {cycles {with_reference 1}} {
    set nets {clk_in path_in coarse_out fine_out tile fb ref ctrl}
    foreach net $nets {
        set rises($net) {}
        set falls($net) {}
    }
    set index 0
    foreach cycle $cycles {
        lassign $cycle coarse fine
        set clock [expr {[codes::edge_time $index] + 0.1e-9}]
        set edge(clk_in) $clock
        set edge(path_in) [expr {$clock + 105e-12}]
        set edge(coarse_out) [expr {$edge(path_in) + (3000.0 + 25.0 * ($coarse - 16)) * 1e-12}]
        set edge(fine_out) [expr {$edge(coarse_out) + (760.0 + 2.5 * ($fine - 16)) * 1e-12}]
        set edge(tile) [expr {$edge(fine_out) + 280e-12}]
        set edge(fb) [expr {$edge(fine_out) + 416e-12}]
        set edge(ref) [expr {$clock + 4500e-12}]
        set edge(ctrl) [expr {$clock + 10e-9 + 164e-12}]
        foreach net $nets {
            lappend rises($net) $edge($net)
            lappend falls($net) [expr {$edge($net) + ($net eq "ctrl" ? 9e-9 : 10e-9)}]
        }
        incr index
    }
    set times {}
    foreach net $nets {
        lappend times {*}[synthetic::corners [concat $rises($net) $falls($net)]]
    }
    lappend times 0.0 [expr {[codes::stop_time $cycles] + 1e-9}]
    set times [lsort -real -unique $times]
    set signals {}
    foreach net $nets {
        if {!$with_reference && $net in {ref ctrl}} {
            continue
        }
        set high [expr {$net in {tile fb} ? 1.7 : 1.8}]
        dict set signals $net [synthetic::pulse_script $rises($net) $falls($net) $high]
    }
    return [synthetic::table $times $signals]
}

proc model_tests::finals {} {
    return [dict create vdd 1.8 vdd_drv 1.7]
}

proc model_tests::test_cycle_delays_known_answer {} {
    set cycles {{16 16 0} {20 16 1} {20 3 1}}
    set delays [tables::cycle_delays [channel_run $cycles] [finals] $cycles]
    testing::expect_equal [llength $delays] 2 "measured cycles"
    set first [lindex $delays 0]
    testing::expect_near [dict get $first input_ps] 105.0 0.5 input_ps
    testing::expect_near [dict get $first coarse_ps] 3100.0 0.5 coarse_ps
    testing::expect_near [dict get $first fine_ps] 760.0 0.5 fine_ps
    testing::expect_near [dict get $first near_ps] 280.0 0.5 near_ps
    testing::expect_near [dict get $first far_ps] 416.0 0.5 far_ps
    testing::expect_near [dict get $first replica_ps] 4500.0 0.5 replica_ps
    testing::expect_near [dict get $first ctrl_ps] 164.0 0.5 ctrl_ps
    testing::expect_near [dict get $first skew_ps] [expr {105 + 3100 + 760 + 416 - 4500.0}] 0.5 skew_ps
    testing::expect_near [dict get [lindex $delays 1] fine_ps] 727.5 0.5 "fine_ps at code 3"
}

proc model_tests::test_tile_run_has_no_reference {} {
    set cycles {{16 16 0} {16 16 1}}
    set delays [tables::cycle_delays [channel_run $cycles 0] [finals] $cycles]
    testing::expect_equal [dict exists [lindex $delays 0] replica_ps] 0 "replica_ps in a tile run"
}

proc model_tests::test_missing_edge_fails {} {
    set cycles {{16 16 0} {16 16 1}}
    set table [channel_run $cycles]
    dict set table fb [lrepeat [llength [dict get $table time]] 0.0]
    testing::expect_error {tables::cycle_delays $table [finals] $cycles} "*no CLK_FB edge*" "flat CLK_FB"
}

proc model_tests::test_sweeps_put_on_anchor {} {
    set coarse_sweep {}
    set fine_sweep {}
    for {set code 0} {$code < 32} {incr code} {
        lappend coarse_sweep [dict create coarse $code fine 16 coarse_ps [expr {3000.0 + 20.0 * ($code - 16)}]]
        lappend fine_sweep [dict create coarse 16 fine $code fine_ps [expr {700.0 + 3.0 * ($code - 16)}]]
    }
    set anchor [list [dict create input_ps 100.0 coarse_ps 3010.0 fine_ps 690.0 near_ps 300.0 far_ps 450.0 \
        replica_ps 4200.0 ctrl_ps 150.0] [dict create input_ps 102.0 coarse_ps 3012.0 fine_ps 692.0 \
        near_ps 302.0 far_ps 452.0 replica_ps 4202.0 ctrl_ps 152.0]]
    set rows {{1.0 0.0 200.0 300.0} {1.0 0.1 210.0 320.0} {1.5 0.0 250.0 380.0} {1.5 0.1 260.0 400.0}}
    set tables [tables::combine $coarse_sweep $fine_sweep $anchor $rows]
    testing::expect_near [lindex [dict get $tables coarse_ps] 16] 3011.0 1e-9 "coarse at mid-code"
    testing::expect_near [lindex [dict get $tables coarse_ps] 0] [expr {3011.0 - 320.0}] 1e-9 "coarse at 0"
    testing::expect_near [lindex [dict get $tables fine_ps] 31] [expr {691.0 + 45.0}] 1e-9 "fine at 31"
    testing::expect_near [dict get $tables input_ps] 101.0 1e-9 input_ps
    testing::expect_near [dict get $tables replica_ps] 4201.0 1e-9 replica_ps
    testing::expect_equal [lindex [dict get $tables driver] 3] {1.5 0.1 301.0 451.0} "planted row"
    testing::expect_equal [lindex [dict get $tables driver] 0] {1.0 0.0 241.0 351.0} "nominal row"
}

proc model_tests::test_missing_code_fails {} {
    set sweep {}
    for {set code 0} {$code < 31} {incr code} {
        lappend sweep [dict create coarse $code fine 16 coarse_ps 1.0]
    }
    testing::expect_error {tables::per_code $sweep coarse_ps coarse} "*no coarse_ps at codes 31*" "code 31 missing"
}

proc model_tests::linear_tables {} {
    set coarse {}
    set fine {}
    for {set code 0} {$code < 32} {incr code} {
        lappend coarse [expr {3000.0 + 25.0 * ($code - 16)}]
        lappend fine [expr {700.0 + 2.5 * ($code - 16)}]
    }
    return [dict create input_ps 100.0 coarse_ps $coarse fine_ps $fine replica_ps 4250.0 ctrl_ps 150.0 \
        offset_ps 5.0 resolve_ps 300.0 \
        driver {{1.0 0.0 250.0 400.0} {1.0 0.1 260.0 420.0} {1.5 0.0 300.0 480.0} {1.5 0.1 310.0 500.0}}]
}

proc model_tests::test_tables_at_temperature {} {
    set held [list [dict create coarse 12 fine 20 input_ps 110.0 coarse_ps 2950.0 fine_ps 720.0 near_ps 320.0 \
        far_ps 530.0 replica_ps 4300.0 ctrl_ps 160.0]]
    set fine_sweep {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fine_sweep [dict create coarse 12 fine $code fine_ps [expr {700.0 + 3.0 * ($code - 16)}]]
    }
    set rows {{1.0 0.0 240.0 390.0} {1.0 0.1 250.0 410.0} {1.5 0.0 290.0 470.0} {1.5 0.1 300.0 490.0}}
    set moved [tables::at_temperature [linear_tables] $held $fine_sweep $rows 12 20]
    # coarse 12 was 2900 in the tables, so every coarse code moves by +50
    testing::expect_near [lindex [dict get $moved coarse_ps] 12] 2950.0 1e-9 "coarse at the held code"
    testing::expect_near [lindex [dict get $moved coarse_ps] 13] 2975.0 1e-9 "coarse at another code"
    # the sweep gives 712 at fine 20, so every fine code moves by +8
    testing::expect_near [lindex [dict get $moved fine_ps] 20] 720.0 1e-9 "fine at the held code"
    testing::expect_near [lindex [dict get $moved fine_ps] 0] 660.0 1e-9 "fine at 0"
    testing::expect_near [lindex [dict get $moved fine_ps] 31] 753.0 1e-9 "fine at 31"
    testing::expect_near [dict get $moved replica_ps] 4300.0 1e-9 replica_ps
    testing::expect_near [dict get $moved input_ps] 110.0 1e-9 input_ps
    testing::expect_near [dict get $moved offset_ps] 5.0 1e-9 "offset kept"
    testing::expect_equal [lindex [dict get $moved driver] 3] {1.5 0.1 320.0 530.0} "planted row on the held run"
    testing::expect_equal [lindex [dict get $moved driver] 0] {1.0 0.0 260.0 430.0} "other row moved alike"
}

proc model_tests::test_tables_at_temperature_refuses_other_coarse {} {
    set held [list [dict create input_ps 110.0 coarse_ps 2950.0 fine_ps 720.0 near_ps 320.0 far_ps 530.0 \
        replica_ps 4300.0 ctrl_ps 160.0]]
    set fine_sweep {}
    for {set code 0} {$code < 32} {incr code} {
        lappend fine_sweep [dict create coarse 16 fine $code fine_ps 700.0]
    }
    set rows [dict get [linear_tables] driver]
    testing::expect_error {tables::at_temperature [linear_tables] $held $fine_sweep $rows 12 20} \
        "*fine sweep ran at coarse 16*" "sweep at another coarse code"
    testing::expect_error {tables::at_temperature [linear_tables] $held [lrange $fine_sweep 0 30] $rows 16 20} \
        "*no fine_ps at codes 31*" "sweep without code 31"
    testing::expect_error {tables::at_temperature [linear_tables] $held $fine_sweep [lrange $rows 0 2] 16 20} \
        "*no driver row at the planted net*" "no planted row"
}

proc model_tests::test_skew_at {} {
    # 100 + 3000 + 700 + far - 4250
    testing::expect_near [tables::skew_at [linear_tables] 16 16 1.0 0.0] -50.0 1e-9 "nominal net"
    testing::expect_near [tables::skew_at [linear_tables] 20 12 1.5 0.1] 140.0 1e-9 "planted net"
    testing::expect_error {tables::skew_at [linear_tables] 16 16 1.5 0.2} "*no driver row at 1.5 pF and 0.2 V*" "row missing"
}

proc model_tests::test_table_range_known_answer {} {
    set range [sweep::table_range [linear_tables] 1.0 0.0]
    # target 4255, path at 0, 0 is 100 + 2600 + 660 + 400 = 3760, at 31, 31 is 100 + 3375 + 737.5 + 400
    testing::expect_near [dict get $range late_limit_ps] 495.0 1e-9 late_limit_ps
    testing::expect_near [dict get $range early_limit_ps] [expr {4255.0 - 4612.5}] 1e-9 early_limit_ps
    testing::expect_near [dict get $range earlier_ps] 440.0 1e-9 earlier_ps
    testing::expect_near [dict get $range later_ps] 412.5 1e-9 later_ps
}

proc model_tests::test_sweep_lines {} {
    set points [sweep::points "noise\nsweep -10.000 1 0 0 17 12 2.500\nsweep 20.000 0 1 0 0 0 -40.000\n"]
    testing::expect_equal [llength $points] 2 "points"
    testing::expect_near [dict get [lindex $points 1] skew] -40.0 1e-9 "skew of the second point"
    testing::expect_error {sweep::points "sweep 1 2 3"} "*seven fields*" "short line"
    testing::expect_error {sweep::points "sweep 1 1 0 0 x 3 2.0"} "*not a number*" "garbled field"
    testing::expect_error {sweep::points "nothing here"} "*no sweep point*" "empty output"
}

proc model_tests::point {plant locked range watchdog skew} {
    return [dict create plant $plant locked $locked range $range watchdog $watchdog coarse 0 fine 0 skew $skew]
}

proc model_tests::test_judge_known_answer {} {
    set range [dict create late_limit_ps 300.0 early_limit_ps -200.0]
    set points [list [point -250 0 1 0 0] [point 0 1 0 0 3] [point 310 0 1 0 0] [point 300.5 1 0 0 20] \
        [point 100 1 0 0 35] [point 200 0 1 0 0] [point -300 1 0 0 2] [point 50 0 0 1 0]]
    set judged [sweep::judge $points $range 5.0]
    testing::expect_equal [dict get $judged failures] 4 "failures"
    set reversed [sweep::judge [lreverse $points] $range 5.0]
    testing::expect_equal [dict get $reversed failures] 4 "failures in reverse order"
    testing::expect_equal [llength [dict get $judged notes]] 4 "notes"
}

proc model_tests::test_locked_at {} {
    set points [list [point 300 1 0 0 12] [point -300 1 0 0 31] [point 0 1 1 0 0]]
    testing::expect_equal [sweep::locked_at $points 300] 1 "locked at 300"
    testing::expect_equal [sweep::locked_at $points -300] 0 "residual 31 ps is no lock"
    testing::expect_equal [sweep::locked_at $points 0] 0 "range flag is no lock"
    testing::expect_error {sweep::locked_at $points 10} "*no point at 10*" "missing point"
}

proc model_tests::test_echoed {} {
    set path [file join $::model_tests::cases model_echoed.log]
    set figures [tables::echoed $path {offset_ps resolve_ps}]
    testing::expect_near [dict get $figures offset_ps] 3.9 1e-9 offset_ps
    testing::expect_error {tables::echoed $path {bracket_ok}} "*bracket_ok once*" "printed twice"
    testing::expect_error {tables::echoed $path {ref_shift_ps}} "*ref_shift_ps once*" "not a number"
    testing::expect_error {tables::echoed [file join $::model_tests::cases none.log] {offset_ps}} "*no log*" "missing log"
}

proc model_tests::test_header_temperature {} {
    set header "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    testing::expect_equal [lindex [split [tables::header_at $header 85] "\n"] 2] ".temp 85" "temperature line"
    testing::expect_error {tables::header_at "* tt\n.param vdd=1.8\n" 0} "*0 .temp lines*" "no temperature line"
}

proc model_tests::test_held_delay {} {
    lassign [synthetic::clock_edges 1e-9 20e-9 8] clock_rises clock_falls
    set feedback_rises [lmap rise $clock_rises {expr {$rise + 4.5e-9}}]
    set feedback_falls [lmap fall $clock_falls {expr {$fall + 4.5e-9}}]
    lset feedback_rises 5 [expr {[lindex $clock_rises 5] + 4.6e-9}]
    set times [lsort -real -unique [concat 0.0 170e-9 [synthetic::corners [concat $clock_rises $clock_falls \
        $feedback_rises $feedback_falls 52e-9]]]]
    set table [synthetic::table $times [dict create \
        clk_in [synthetic::pulse_script $clock_rises $clock_falls 1.8] \
        fb [synthetic::pulse_script $feedback_rises $feedback_falls 1.7] \
        locked [synthetic::pulse_script {52e-9} {1} 1.8]]]
    testing::expect_near [tables::held_delay $table [finals] 4] 4525.0 0.5 "held delay"
    testing::expect_error {tables::held_delay $table [finals] 8} "*held cycles after LOCKED*" "too few cycles"
}

proc model_tests::test_table_run_cut_short_fails {} {
    variable cases
    testing::expect_error {tables::run_delays [file join $model_tests::cases short_run] {{16 16 1}}} "*ends at*" "short table run"
}

proc model_tests::drift_output {cold hot} {
    return "model_skew_ps = 4.100\nmodel_cold_skew_ps = $cold\nmodel_hot_skew_ps = $hot\n"
}

proc model_tests::test_drift_known_answer {} {
    variable cases
    set channel [open [file join $cases drift_run.log] r]
    set drift [tables::drift [read $channel]]
    close $channel
    testing::expect_near [dict get $drift drift_ps] 40.6 1e-9 drift_ps
    testing::expect_near [dict get $drift cold_ps] 2.3 1e-9 cold_ps
    testing::expect_near [dict get $drift hot_ps] 42.9 1e-9 hot_ps
}

proc model_tests::test_drift_sign_both_orders {} {
    testing::expect_near [dict get [tables::drift [drift_output -9.2 16.7]] drift_ps] 25.9 1e-9 "hot above cold"
    testing::expect_near [dict get [tables::drift [drift_output 16.7 -9.2]] drift_ps] -25.9 1e-9 "hot below cold"
    set reordered "model_hot_skew_ps = 16.7\nmodel_cold_skew_ps = -9.2\n"
    testing::expect_near [dict get [tables::drift $reordered] drift_ps] 25.9 1e-9 "lines in the other order"
}

proc model_tests::test_drift_garbled_fails {} {
    testing::expect_error {tables::drift [model_tests::drift_output nan 16.7]} "*model_cold_skew_ps once*" "cold not a number"
    testing::expect_error {tables::drift "model_cold_skew_ps = 1.0\n"} "*model_hot_skew_ps once*" "hot missing"
    testing::expect_error {tables::drift "[model_tests::drift_output 1.0 2.0]model_hot_skew_ps = 3.0\n"} "*model_hot_skew_ps once*" "hot twice"
}

proc model_tests::track_output {} {
    variable cases
    set channel [open [file join $cases track_run.log] r]
    set output [read $channel]
    close $channel
    return $output
}

proc model_tests::test_tracking_known_answer {} {
    set figures [tracking::figures [track_output] track_supply {2 3 2 2}]
    testing::expect_near [dict get $figures skew_ps] 3.4 1e-9 "window skew, from a negative minimum"
    testing::expect_near [dict get $figures ramp_skew_ps] 9.2 1e-9 "skew while following"
    testing::expect_near [dict get $figures lock_skew_ps] 2.675 1e-9 "skew at lock"
    testing::expect_equal [dict get $figures fine_lock] 18 "fine at lock"
    testing::expect_equal [dict get $figures fine_end] 16 "fine at the end"
    testing::expect_equal [dict get $figures fine_low] 15 "lowest fine in the window"
    testing::expect_equal [dict get $figures fine_high] 16 "highest fine in the window"
    testing::expect_equal [dict get $figures steps_up] 3 "steps up"
    testing::expect_equal [dict get $figures steps_down] 5 "steps down"
    testing::expect_equal [dict get $figures limit] 0 "limit"
    testing::expect_equal [dict get $figures coarse] 12 "coarse"
    testing::expect_equal [dict get $figures locked] 1 "locked"
}

proc model_tests::test_tracking_largest_both_orders {} {
    set negative [list [dict create min_skew -3.4 max_skew 1.7] [dict create min_skew -2.5 max_skew 2.9]]
    testing::expect_near [tracking::largest $negative] 3.4 1e-9 "negative worst first"
    testing::expect_near [tracking::largest [lreverse $negative]] 3.4 1e-9 "negative worst last"
    set positive [list [dict create min_skew -1.0 max_skew 5.0] [dict create min_skew -4.0 max_skew 2.0]]
    testing::expect_near [tracking::largest $positive] 5.0 1e-9 "positive worst first"
    testing::expect_near [tracking::largest [lreverse $positive]] 5.0 1e-9 "positive worst last"
    testing::expect_error {tracking::largest {}} "*no line*" "no lines"
}

proc model_tests::test_tracking_limit_counts {} {
    set output [string map {"window 1 15 16 15 16 1 0 -3.400 1.700 0" "window 1 15 16 15 16 1 0 -3.400 1.700 1"} [track_output]]
    testing::expect_equal [dict get [tracking::figures $output track_supply {2 3 2 2}] limit] 1 "limit in the last line"
}

proc model_tests::test_tracking_garbled_fails {} {
    set output [track_output]
    testing::expect_error {tracking::figures [string map {"-3.400 1.700" "-3.400 x"} $output] track_supply {2 3 2 2}} \
        "*max_skew 'x'*not a number*" "garbled skew"
    testing::expect_error {tracking::figures [string map {"window 1 15 16" "window 1 15 1x"} $output] track_supply {2 3 2 2}} \
        "*last '1x'*not a number*" "garbled code"
    testing::expect_error {tracking::figures [string map {"-3.400 1.700 0" "-3.400 1.700"} $output] track_supply {2 3 2 2}} \
        "*eleven fields*" "short line"
    testing::expect_error {tracking::figures [string map {"track ramp 2" "track wander 2"} $output] track_supply {2 3 2 2}} \
        "*unknown phase*" "unknown phase"
    testing::expect_error {tracking::figures [string map {"window 1 15 16" "window 1 14 16"} $output] track_supply {2 3 2 2}} \
        "*window 1 starts at fine 14 after 15*" "codes that jump between lines"
    testing::expect_error {tracking::figures [string map {"window 0 16 15 15 16" "window 0 16 15 16 16"} $output] \
        track_supply {2 3 2 2}} "*window 0 has a low above its high*" "low above the codes"
}

proc model_tests::test_tracking_missing_fails {} {
    set output [track_output]
    set cut [join [lrange [split [string trim $output] "\n"] 0 end-1] "\n"]
    testing::expect_error {tracking::figures $cut track_supply {2 3 2 2}} "*1 window, expected*2 window*" "window line missing"
    testing::expect_error {tracking::figures $output track_supply {2 3 2 3}} "*expected*3 window*" "window shorter than asked"
    set unlocked [tracking::figures [string map {"track_supply_lock_locked = 1" "track_supply_lock_locked = 0"} $output] \
        track_supply {2 3 2 2}]
    testing::expect_equal [dict exists $unlocked skew_ps] 0 "window skew without a lock"
    testing::expect_equal [dict get $unlocked fine_lock] 18 "fine code without a lock"
    testing::expect_error {tracking::figures $output track_temperature {2 3 2 2}} "*track_temperature_lock_fine once*" "other run"
    set bare [join [lsearch -all -inline -not [split $output "\n"] {track *}] "\n"]
    testing::expect_error {tracking::figures $bare track_supply {2 3 2 2}} "*no tracking line*" "no lines"
}

# The model itself, with tables at two temperatures
proc model_tests::temperature_run {cold hot} {
    variable root
    variable work
    file mkdir $work
    set image [file join $work temperature.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -Wno-timescale -I [file join $root model] -o $image [file join $root model deskew_model.sv] \
            [file join $root tests cases model_temperature_check.sv] 2>@1
    }
    return [exec vvp -n $image +cold=$cold +hot=$hot 2>@1]
}

proc model_tests::test_model_temperature_mix {} {
    variable cases
    file delete [file join $model_tests::work temperature.vvp]
    set output [temperature_run [file join $cases model_tables_cold.txt] [file join $cases model_tables_hot.txt]]
    set lines [regexp -all -inline -line {^at .*$} $output]
    testing::expect_equal [llength $lines] 4 "temperatures printed"
    set expected {
        {0.0 0.000 100.000 2100.000 780.000 3500.000 2.000 440.000}
        {42.5 42.500 105.000 2155.000 794.000 3450.000 3.000 460.000}
        {85.0 85.000 110.000 2210.000 808.000 3400.000 4.000 480.000}
        {100.0 85.000 110.000 2210.000 808.000 3400.000 4.000 480.000}
    }
    foreach line $lines want $expected {
        set got [lmap {name value} [lrange [regexp -all -inline {\S+} $line] 0 end] {set value}]
        foreach value $got reference $want {
            testing::expect_near $value $reference 1e-3 "line '$line'"
        }
    }
    testing::expect_equal [regexp -all -line {outside the tables' 0.0 to 85.0 C} $output] 2 "held at the edge, said once a model"
}

proc model_tests::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc model_tests::test_model_temperature_refuses_bad_tables {} {
    variable cases
    variable work
    file mkdir $work
    set cold [file join $cases model_tables_cold.txt]
    set hot [file join $cases model_tables_hot.txt]
    testing::expect_error {temperature_run $cold [file join $work none.txt]} "*cannot open tables*" "missing hot tables"
    testing::expect_error {temperature_run [file join $work none.txt] $hot} "*cannot open tables*" "missing cold tables"
    testing::expect_error {temperature_run $hot $cold} "*must be colder*" "tables swapped"

    set source [open $hot r]
    set lines [split [string trim [read $source]] "\n"]
    close $source
    set garbled [file join $work hot_garbled.txt]
    write_lines $garbled [lmap line $lines {regsub {^(fine_ps( \S+){20}).*$} $line {\1}}]
    testing::expect_error {temperature_run $cold $garbled} "*fine_ps holds fewer than 32 values*" "short fine table"
    write_lines $garbled [lmap line $lines {regsub {^(driver \S+) 0.200} $line {\1 0.150}}]
    testing::expect_error {temperature_run $cold $garbled} "*different driver rows*" "other driver rows"
    write_lines $garbled [lmap line $lines {regsub {^vdd 1.8$} $line {vdd 1.62}}]
    testing::expect_error {temperature_run $cold $garbled} "*different supplies*" "other supply"
}

testing::run_namespace model_tests
