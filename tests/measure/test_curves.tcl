# Known-answer tests of the datasheet curves' data

set here [file dirname [info script]]
source [file join $here .. .. doc plots curves.tcl]

namespace eval curves_tests {
    variable cases [file normalize [file join [file dirname [info script]] .. cases]]
}

# REF 3 ns after each 20 ns edge, CLK_FB a known skew later, release at 45 ns
proc curves_tests::edges {skews_ps} {
    set reference {}
    set feedback {}
    set index 0
    foreach skew $skews_ps {
        set edge [expr {3e-9 + $index * 20e-9}]
        lappend reference $edge
        lappend feedback [expr {$edge + $skew * 1e-12}]
        incr index
    }
    return [list $reference $feedback]
}

proc curves_tests::test_cycle_skews_known_answer {} {
    lassign [edges {78 78 78 41 -12 3.5 -2}] reference feedback
    set rows [curves::cycle_skews $reference $feedback 45e-9 20e-9]
    testing::expect_equal [llength $rows] 5 "cycles from the edge before release"
    set index 0
    foreach row $rows want {78 41 -12 3.5 -2} {
        testing::expect_equal [lindex $row 0] $index "cycle number"
        testing::expect_near [lindex $row 1] $want 1e-6 "skew of cycle $index"
        incr index
    }
}

# a late CLK_FB is a positive skew, so swapped inputs show up as a sign
proc curves_tests::test_swapped_edges_change_sign {} {
    lassign [edges {0 0 0 50 -20}] reference feedback
    set rows [curves::cycle_skews $feedback $reference 45e-9 20e-9]
    testing::expect_near [lindex $rows 1 1] -50.0 1e-6 "swapped late edge"
    testing::expect_near [lindex $rows 2 1] 20.0 1e-6 "swapped early edge"
}

proc curves_tests::test_lost_feedback_edge_fails {} {
    lassign [edges {10 10 10 10 10 10}] reference feedback
    set feedback [lreplace $feedback 4 4]
    testing::expect_error {curves::cycle_skews $reference $feedback 45e-9 20e-9} "*quarter period*" "lost CLK_FB edge"
    testing::expect_error {curves::cycle_skews $reference {} 45e-9 20e-9} "*quarter period*" "no CLK_FB edge"
}

proc curves_tests::test_release_outside_the_run_fails {} {
    lassign [edges {10 10 10}] reference feedback
    testing::expect_error {curves::cycle_skews $reference $feedback 1e-9 20e-9} "*before reset release*" "release first"
    testing::expect_error {curves::cycle_skews $reference $feedback 90e-9 20e-9} "*after reset release*" "release last"
}

proc curves_tests::test_histogram_known_answer {} {
    set bins [curves::histogram {-12 -3 0 4 9.9 10 25} 10]
    testing::expect_equal $bins {{-15.0 1} {-5.0 1} {5.0 3} {15.0 1} {25.0 1}} "bins of 10"
    set bins [curves::histogram {25 -12} 10]
    testing::expect_equal $bins {{-15.0 1} {-5.0 0} {5.0 0} {15.0 0} {25.0 1}} "empty bins kept"
    set bins [curves::histogram {25 -12} 20]
    testing::expect_equal $bins {{-10.0 1} {10.0 0} {30.0 1}} "bins of 20"
}

proc curves_tests::test_histogram_refuses_bad_input {} {
    testing::expect_error {curves::histogram {1 nan 3} 10} "*not a number*" "nan value"
    testing::expect_error {curves::histogram {} 10} "*no values*" "no value"
    testing::expect_error {curves::histogram {1 2} 0} "*width*" "zero width"
}

proc curves_tests::test_mean_sigma_known_answer {} {
    foreach values {{2 4 4 4 5 5 7 9} {9 7 5 5 4 4 4 2}} {
        lassign [curves::mean_sigma $values] mean sigma
        testing::expect_near $mean 5.0 1e-9 "mean of $values"
        testing::expect_near $sigma [expr {sqrt(32.0 / 7.0)}] 1e-9 "sigma of $values"
    }
    lassign [curves::mean_sigma {-100 -40}] mean sigma
    testing::expect_near $mean -70.0 1e-9 "negative mean"
    testing::expect_near $sigma [expr {sqrt(1800.0)}] 1e-9 "sigma of two"
    testing::expect_error {curves::mean_sigma {3}} "*two values*" "one value"
}

proc curves_tests::test_read_printed {} {
    variable cases
    testing::expect_near [curves::read_printed [file join $cases printed_run.log] path_skew_ps] -40.25 1e-9 "printed figure"
    testing::expect_near [curves::read_printed [file join $cases printed_run.log] tile_delay_ps] 3986.3 1e-9 "second figure"
    testing::expect_error {curves::read_printed [file join $cases printed_run.log] replica_delay_ps} \
        "*0 times*" "figure not printed"
    testing::expect_error {curves::read_printed [file join $cases printed_twice.log] path_skew_ps} \
        "*2 times*" "figure printed twice"
    testing::expect_error {curves::read_printed [file join $cases printed_garbled.log] path_skew_ps} \
        "*not a number*" "garbled figure"
    testing::expect_error {curves::read_printed [file join $cases no_such_run.log] path_skew_ps} \
        "*no file*" "missing log"
}

proc curves_tests::test_garbled_run_folder_fails {} {
    variable cases
    set folder [file join $cases garbled_run]
    testing::expect_error {curves::range_delays $folder} "*not a number*" "range from a garbled run"
    testing::expect_error {curves::fine_delays $folder} "*not a number*" "fine from a garbled run"
    testing::expect_error {curves::calibrate_skews $folder} "*not a number*" "calibrate from a garbled run"
}

# plots.tcl in a scratch tree of three paths samples and a data folder
proc curves_tests::plots {arguments} {
    variable cases
    set script [file join $cases .. .. doc plots plots.tcl]
    return [catch {exec tclsh $script {*}$arguments 2>@1} output]
}

proc curves_tests::test_plots_script {} {
    variable cases
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set scratch [file join $temporary plots_script_[pid]]
    file delete -force $scratch
    set runs [file join $scratch runs]
    foreach sample {1 2 3} skew {12.5 -40.25 88} {
        set folder [file join $runs paths spec paths tt_sample_$sample]
        file mkdir $folder
        set channel [open [file join $folder run.log] w]
        puts $channel "path_skew_ps = $skew"
        close $channel
    }
    set data [file join $scratch data]

    testing::expect_equal [plots [list mismatch $runs $data 3]] 0 "three samples"
    set channel [open [file join $data path_mismatch.vars] r]
    set vars [read $channel]
    close $channel
    testing::expect_equal [string match "samples = 3\nmean = 20.0833\nsigma = 64.4604\nlowest = -40.2500\nhighest = 88.0000\n" $vars] 1 "vars $vars"

    testing::expect_equal [plots [list mismatch $runs $data 4]] 1 "fewer samples than asked"
    testing::expect_equal [plots [list mismatch $runs $data]] 1 "no sample count"
    foreach plot {coarse fine calibration} {
        testing::expect_equal [plots [list $plot $runs $data]] 1 "$plot with no run"
    }
    testing::expect_equal [plots [list other $runs $data]] 1 "unknown plot"
    file delete -force $scratch
}

testing::run_namespace curves_tests
