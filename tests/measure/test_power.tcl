# Tracking power of the routed controller: power report, activity and dump window

set here [file dirname [info script]]
source [file join $here .. .. flow lib reports.tcl]
source [file join $here .. .. flow lib power.tcl]

namespace eval power_tests {
    variable cases [file normalize [file join [file dirname [info script]] .. cases]]
    variable work [file normalize [file join [file dirname [info script]] .. .. build tests power]]
}

# A small dump in Icarus's layout, written at run time so that no waveform
# is kept in the project: 163886000 ps to 409646000 ps is 245760 ns, three
# intervals of 4096 cycles. The variable named # must not pass for a time.
proc power_tests::dump {name {changes {}}} {
    variable work
    set text [join {
        {$date} {	Sun Dec 20 23:28:01 2026} {$end} {$version} {	Icarus Verilog} {$end}
        {$timescale} {	1ps} {$end}
        {$scope module track_power $end} {$scope module dut $end}
        {$var wire 1 ! CLK $end} {$var wire 5 " FINE [4:0] $end} {$upscope $end}
        {$var reg 1 # window_end $end} {$upscope $end} {$enddefinitions $end}
        {#163886000} {$dumpvars} {0!} {b10111 "} {0#} {$end}
        {#163890000} {1!} {#163900000} {0!} {#163910000} {1!} {b11000 "}
        {#409646000} {1#}
    } \n]
    set text [string map $changes $text]
    file mkdir $work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc power_tests::case {name} {
    variable cases
    return [flow_reports::read_file [file join $cases $name]]
}

proc power_tests::window {} {
    return [power_reports::printed [case track_power.log] \
        {window_ns interval_ns window_edges window_wakes window_moves}]
}

# 11.70869 uW at 1.8 V is 6.5048 uA; half or double the supply would be off by far more
proc power_tests::test_known_answer {} {
    set watts [power_reports::total_watts [case flow_power.rpt]]
    testing::expect_near $watts 1.170869e-05 1e-12 "total power"
    testing::expect_near [power_reports::current_ua $watts 1.8] 6.50483 1e-4 "tracking current"
}

proc power_tests::test_garbled_report_fails {} {
    testing::expect_error {power_reports::total_watts [case flow_power_garbled.rpt]} \
        "*unreadable line*" "Total line short of a column"
    set text [case flow_power.rpt]
    testing::expect_error {power_reports::total_watts [string map {"Power (Watts)" "Power (mW)"} $text]} \
        "*heading in watts*" "other unit"
    testing::expect_error {power_reports::total_watts [string map {"2.020840e-09 1.170869e-05" "1.170869e-05 2.020840e-09"} $text]} \
        "*not the sum*" "total and leakage swapped"
    testing::expect_error {power_reports::total_watts [string map {"9.292609e-06" "nan"} $text]} \
        "*not a number*" "internal power nan"
    testing::expect_error {power_reports::total_watts "$text\n$text"} "*2 Total lines*" "report twice"
    testing::expect_error {power_reports::total_watts ""} "*heading*" "empty report"
}

proc power_tests::test_missing_report_fails {} {
    testing::expect_error {case no_such_power.rpt} "missing report*" "missing power report"
    testing::expect_error {power_reports::vcd_span [file join $power_tests::cases no_such.vcd]} \
        "missing dump*" "missing dump"
}

proc power_tests::test_annotation {} {
    set counts [power_reports::annotation [case flow_annotation.rpt]]
    testing::expect_equal [dict get $counts vcd] 1519 "annotated pins"
    testing::expect_equal [dict get $counts unannotated] 0 "unannotated pins"
    set counts [power_reports::annotation "vcd 12\nunannotated 3\n"]
    testing::expect_equal [dict get $counts unannotated] 3 "unannotated pins counted"
    testing::expect_error {power_reports::annotation "vcd 0\nunannotated 0\n"} "*no pin annotated*" "nothing annotated"
    testing::expect_error {power_reports::annotation "vcd 12\n"} "*'unannotated'*" "no unannotated count"
    testing::expect_error {power_reports::annotation "vcd 12\nunannotated many\n"} "*'unannotated'*" "garbled count"
}

proc power_tests::test_window_of_whole_intervals {} {
    testing::expect_equal [power_reports::check_window [window] 20.0 2] 3 "intervals in the window"
}

proc power_tests::test_short_or_broken_window_fails {} {
    set window [window]
    testing::expect_error {power_reports::check_window $window 20.0 4} "*3 intervals, at least 4*" "too few intervals"
    testing::expect_error {power_reports::check_window [dict replace $window window_ns 245000.0] 20.0 2} \
        "*not a whole number*" "part of an interval"
    testing::expect_error {power_reports::check_window [dict replace $window window_edges 6144] 20.0 2} \
        "*6144 CLK_CTRL edges*" "CLK_CTRL at half the rate"
    testing::expect_error {power_reports::check_window [dict replace $window window_wakes 2] 20.0 2} \
        "*2 wakes in 3 intervals*" "a wake missing"
    testing::expect_error {power_reports::check_window [dict replace $window window_moves 0] 20.0 2} \
        "*moved 0 times*" "no dither"
    testing::expect_error {power_reports::check_window [dict replace $window interval_ns 0.0] 20.0 2} \
        "*interval of 0*" "no interval"
}

proc power_tests::test_printed_figures {} {
    set text [case track_power.log]
    testing::expect_error {power_reports::printed $text {window_ns lock_edges}} "*lock_edges is not printed once*" "missing figure"
    testing::expect_error {power_reports::printed "$text\nwindow_ns = 1.0" {window_ns}} "*not printed once*" "figure twice"
    testing::expect_error {power_reports::printed "window_ns = abc" {window_ns}} "*not a number*" "garbled figure"
    testing::expect_near [dict get [power_reports::printed $text {lock_cycles}] lock_cycles] 20 0 "lock cycles"
}

proc power_tests::test_dump_span {} {
    lassign [power_reports::vcd_span [dump track_small.vcd]] first last
    testing::expect_near $first 163886.0 1e-6 "first time stamp"
    testing::expect_near $last 409646.0 1e-6 "last time stamp"
    testing::expect_near [expr {$last - $first}] [dict get [window] window_ns] 1e-6 "span against the window"
}

proc power_tests::test_garbled_dump_fails {} {
    testing::expect_error {power_reports::vcd_span [dump track_unordered.vcd {#163900000 #163880000}]} \
        "*163880000 after 163890000*" "time stamps out of order"
    testing::expect_error {power_reports::vcd_span [dump track_no_timescale.vcd [list "\$timescale\n\t1ps\n\$end\n" ""]]} \
        "*no time scale*" "no time scale"
    testing::expect_error {power_reports::vcd_span [dump track_bad_stamp.vcd {#163910000 #16391x000}]} \
        "*time stamp '#16391x000'*" "garbled time stamp"
    testing::expect_error {power_reports::vcd_span [dump track_ns.vcd {1ps 1ms}]} \
        "*no time scale*" "unknown unit"
}

proc power_tests::test_supply_must_be_positive {} {
    testing::expect_error {power_reports::current_ua 1e-5 0} "*supply of 0 V*" "no supply"
}

# 15.5 fF at 1.8 V on 12288 rising edges in 245760 ns (50 MHz) is 1.395 uA
proc power_tests::test_clock_net_current {} {
    testing::expect_near [power_reports::net_current_ua 15.5e-15 1.8 12288 245760.0] 1.395 1e-6 "clock net"
    testing::expect_near [power_reports::net_current_ua 15.5e-15 1.8 6144 245760.0] 0.6975 1e-6 "clock net at half rate"
    testing::expect_error {power_reports::net_current_ua 15.5e-15 1.8 12288 0} "*in 0 ns*" "empty window"
    testing::expect_error {power_reports::net_current_ua -1e-15 1.8 12288 245760.0} "*-1e-15 F*" "negative capacitance"
}

testing::run_namespace power_tests
