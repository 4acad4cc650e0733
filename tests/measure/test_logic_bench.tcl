# Tests of the logic bench's own checks: the reset test and the model's table reader

namespace eval logic_bench_tests {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable rtl_files {deskew_ctrl.sv updown_counter.sv ripple_prescaler.sv clock_gate.sv}
    variable work [file join [file normalize [file join [file dirname [info script]] .. ..]] build tests logic_bench]
}

proc logic_bench_tests::reset_unknowns {rtl_dir} {
    variable root
    variable work
    file mkdir $work
    set image [file join $work reset.vvp]
    exec iverilog -g2012 -o $image {*}[lmap name $logic_bench_tests::rtl_files {file join $rtl_dir $name}] \
        [file join $root tests logic reset_check.sv] 2>@1
    set output [exec vvp -n $image 2>@1]
    if {![regexp -line {^unknown_outputs = (\d+)$} $output -> count]} {
        error "no unknown_outputs line"
    }
    return $count
}

proc logic_bench_tests::test_reset_check_clean {} {
    variable root
    testing::expect_equal [reset_unknowns [file join $root rtl]] 0 "unknown outputs of the RTL"
}

proc logic_bench_tests::test_reset_check_counts_unreset_flag {} {
    variable root
    variable work
    set copy [file join $work patched]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    foreach name $logic_bench_tests::rtl_files {
        file copy [file join $root rtl $name] [file join $copy rtl $name]
    }
    exec patch -s -p1 -d $copy -i [file join $root tests cases reset_misses_locked.patch]
    testing::expect_equal [reset_unknowns [file join $copy rtl]] 1 "unknown outputs with LOCKED left out of reset"
}

proc logic_bench_tests::model_run {tables} {
    variable root
    variable work
    file mkdir $work
    set image [file join $work channel.vvp]
    exec iverilog -g2012 -Wno-timescale -I [file join $root model] -o $image [file join $root model deskew_model.sv] \
        {*}[lmap name $logic_bench_tests::rtl_files {file join $root rtl $name}] \
        [file join $root tests logic channel_check.sv] 2>@1
    return [exec vvp -n $image +tables=$tables 2>@1]
}

proc logic_bench_tests::test_model_refuses_missing_tables {} {
    testing::expect_error {model_run /nonexistent/tables.txt} "*cannot open tables*" "missing tables"
}

proc logic_bench_tests::test_model_refuses_garbled_tables {} {
    variable root
    variable work
    file mkdir $work
    set source [open [file join $root tests cases model_tables_typical.txt] r]
    set lines [split [read $source] "\n"]
    close $source
    set garbled [file join $work garbled_tables.txt]
    set channel [open $garbled w]
    puts $channel [join [lsearch -all -inline -not -regexp $lines {^offset_ps }] "\n"]
    close $channel
    testing::expect_error {model_run $garbled} "*offset_ps given 0 times*" "tables without an offset"

    set channel [open $garbled w]
    puts $channel [join [lmap line $lines {regsub {^(fine_ps( \S+){20}).*$} $line {\1}}] "\n"]
    close $channel
    testing::expect_error {model_run $garbled} "*fine_ps holds fewer than 32 values*" "short fine table"
}

testing::run_namespace logic_bench_tests
