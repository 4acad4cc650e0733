#!/usr/bin/env tclsh
# Figures of one range run, from the waveforms its deck wrote in the run folder

source [file join [file dirname [info script]] lib paths.tcl]

set folder [waves::run_folder range_post $argv]

if {[catch {
    lassign [waves::read_run $folder] table finals
    set half [expr {[waves::final_value $finals vdd] / 2.0}]
    set times [waves::column $table time]
    set input_edges [waves::crossings $times [waves::column $table clk_in] $half rise]
    set tile_edges [waves::crossings $times [waves::column $table fb] $half rise]
    set reference_edges [waves::crossings $times [waves::column $table ref] $half rise]

    set cycles [codes::range_sequence]
    set delays [paths::delays $cycles $input_edges $tile_edges]
    set figures [paths::range_figures $delays]

    # replica against tile at mid-code, on the first measured cycle
    set mid_cycle [lsearch -exact $cycles {16 16 1}]
    set reference [lindex [waves::after $reference_edges [codes::edge_time $mid_cycle]] 0]
    set tile [waves::nearest $tile_edges $reference]
    if {$reference eq {} || $tile eq {}} {
        error "no REF or CLK_FB edge at mid-code"
    }
    dict set figures nominal_skew_ps [expr {($tile - $reference) * 1e12}]
} message]} {
    puts stderr "range_post: $message"
    exit 1
}

foreach name {earlier_ps later_ps fine_to_coarse fine_half_to_coarse nominal_skew_ps largest_coarse_step_ps} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
for {set coarse 0} {$coarse <= 31} {incr coarse} {
    lappend row [format %.1f [paths::delay $delays $coarse 16]]
}
puts "coarse delay at fine 16 (ps, codes 0 to 31): [join $row { }]"
