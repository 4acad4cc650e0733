#!/usr/bin/env tclsh
# Figures of one fine run, from the waveforms its deck wrote in the run folder

source [file join [file dirname [info script]] lib paths.tcl]

set folder [waves::run_folder fine_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set half [expr {[waves::final_value $finals vdd] / 2.0}]
    set times [waves::column $table time]
    set input_edges [waves::crossings $times [waves::column $table clk_in] $half rise]
    set output_edges [waves::crossings $times [waves::column $table fine_out] $half rise]
    set delays [paths::delays [codes::fine_sequence] $input_edges $output_edges]
    set figures [paths::fine_figures $delays]
} message]} {
    puts stderr "fine_post: $message"
    exit 1
}

foreach name {max_step_ps min_step_ps range_ps} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
puts "fine steps (ps, codes 0-1 to 30-31): [join [lmap step [dict get $figures steps_ps] {format %.2f $step}] { }]"
