# Tests of the waveform reader and edge arithmetic

set here [file dirname [info script]]
source [file join $here .. .. benches lib waves.tcl]

namespace eval waves_tests {
    variable cases [file normalize [file join [file dirname [info script]] .. cases]]
}

proc waves_tests::test_rising_crossing_interpolates {} {
    set times {0 1 2 3 4}
    set values {0 0 1 1 0}
    testing::expect_equal [waves::crossings $times $values 0.25 rise] 1.25 rise
    testing::expect_equal [waves::crossings $times $values 0.25 fall] 3.75 fall
}

proc waves_tests::test_mean_of_unequal_halves {} {
    set times {0 1 1 2}
    set values {10 10 30 30}
    testing::expect_near [waves::mean $times $values 0 2] 20.0 1e-9 "mean 0..2"
    testing::expect_near [waves::mean $times $values 0.5 1] 10.0 1e-9 "mean 0.5..1"
    testing::expect_error {waves::mean $times $values 0 3} "*outside*" "window past the data"
}

proc waves_tests::test_extremes_either_order {} {
    testing::expect_equal [waves::maximum {0 1 2} {1 5 2} 0 2] 5 "peak in the middle"
    testing::expect_equal [waves::minimum {0 1 2} {3 5 -2} 0 2] -2 "low at the end"
    testing::expect_equal [waves::minimum {0 1 2} {-2 5 3} 0 2] -2 "low at the start"
}

proc waves_tests::test_reads_a_table {} {
    variable cases
    set table [waves::read [file join $cases waves_small.txt]]
    foreach got [dict get $table ref] want {0 0.9 1.8} {
        testing::expect_near $got $want 1e-12 "column v(ref)"
    }
    testing::expect_near [lindex [dict get $table idd] end] 30 1e-12 "column idd"
}

proc waves_tests::test_garbled_table_fails {} {
    variable cases
    testing::expect_error {waves::read [file join $waves_tests::cases garbled_run waves.txt]} "*not a number*" garbled
    testing::expect_error {waves::read [file join $waves_tests::cases waves_short_row.txt]} "*fields*" "short row"
    testing::expect_error {waves::read [file join $waves_tests::cases no_such_file.txt]} "*no file*" missing
}

proc waves_tests::test_final_values {} {
    variable cases
    set finals [waves::read_final [file join $cases final_small.txt]]
    testing::expect_equal [waves::final_value $finals vdd] 1.8 vdd
    testing::expect_error {waves::final_value $finals bpd_en} "*no final value*" "absent value"
    testing::expect_error {waves::read_final [file join $waves_tests::cases final_garbled.txt]} "*final NAME NUMBER*" garbled
}

proc waves_tests::test_run_reaching_its_end {} {
    variable cases
    lassign [waves::read_run [file join $cases whole_run]] table finals
    testing::expect_equal [llength [dict get $table time]] 4 rows
    testing::expect_equal [waves::final_value $finals vdd_drv] 1.7 vdd_drv
}

proc waves_tests::test_short_waveform_fails {} {
    variable cases
    testing::expect_error {waves::read_run [file join $waves_tests::cases short_run]} "*ends at 2.00000000e-09 s, the run at 2.34912E-06 s" short
}

proc waves_tests::test_end_in_both_orders {} {
    set table [dict create time {0 1e-9 2e-9}]
    testing::expect_error {waves::check_end $table {end_time 3e-9} run} "*ends at*" "waveform short of the end"
    testing::expect_error {waves::check_end $table {end_time 1e-9} run} "*ends at*" "waveform past the end"
    waves::check_end $table {end_time 2.00001e-9} run
    waves::check_end $table {end_time 1.99999e-9} run
}

proc waves_tests::test_missing_end_fails {} {
    variable cases
    set table [dict create time {0 1e-9 2e-9}]
    set finals [waves::read_final [file join $cases final_small.txt]]
    testing::expect_error {waves::check_end $table $finals run} "*no final value end_time*" "no end time"
    testing::expect_error {waves::check_end $table {end_time 0} run} "*not a positive time*" "zero end time"
}

testing::run_namespace waves_tests
