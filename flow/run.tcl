#!/usr/bin/env tclsh
# Stock OpenROAD flow of the controller on sky130hd, and its routed figures

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir lib reports.tcl]
source [file join $flow_dir lib power.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the flow scripts"
}

# Fresh work area, so that no report of an earlier run is read
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

set make [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work NUM_CORES=2]

set start [clock seconds]
if {[catch {exec {*}$make finish >& $log}]} {
    if {![catch {open $log r} channel]} {
        puts stderr [join [lrange [split [read $channel] \n] end-30 end] \n]
        close $channel
    }
    fail "the flow stopped, see $log"
}
set seconds [expr {[clock seconds] - $start}]

# Figures
set design [file join sky130hd deskew_ctrl base]
set corners {slow fast}

if {[catch {
    set slacks [flow_reports::corner_slacks \
        [flow_reports::read_file [file join $work reports $design 6_corner_slack.rpt]]]
    set setup [flow_reports::worst_slack $slacks setup $corners]
    set hold [flow_reports::worst_slack $slacks hold $corners]
    set violations [flow_reports::route_violations \
        [flow_reports::read_file [file join $work logs $design 5_2_route.json]]]
} message]} {
    fail $message
}

# Tracking activity of the routed netlist at 4096 cycles, with the kit's
# cell models in Icarus
set results [file join $work results $design]
set power [file join $work power]
file mkdir $power
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set image [file join $power track_power.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image \
        [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
        [file join $results 6_final.v] [file join $flow_dir track_power.sv] 2>@1} message]} {
    fail "the routed netlist does not compile: [lindex [split $message \n] 0]"
}
if {[catch {exec vvp -n $image +dump=[file join $power track.vcd] >& [file join $power track_power.log]}]
        || [catch {flow_reports::read_file [file join $power track_power.log]} simulation]} {
    fail "the tracking simulation stopped, see [file join $power track_power.log]"
}

# Power at the typical Liberty from that activity
set volts 1.8
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set ::env(POWER_RESULTS) $results
set ::env(POWER_LIBERTY) $liberty
set ::env(POWER_SDC) [file join $flow_dir constraint.sdc]
set ::env(POWER_VCD) [file join $power track.vcd]
set ::env(POWER_SCOPE) track_power/dut
set ::env(POWER_REPORTS) $power
if {[catch {exec openroad -exit -no_init [file join $flow_dir power.tcl] >& [file join $power power.log]}]} {
    fail "the power report stopped, see [file join $power power.log]"
}

if {[catch {
    set window [power_reports::printed $simulation \
        {lock_cycles window_ns interval_ns window_edges window_wakes window_moves}]
    set intervals [power_reports::check_window $window 20.0 2]
    lassign [power_reports::vcd_span [file join $power track.vcd]] first last
    if {abs(($last - $first) - [dict get $window window_ns]) > 1e-3} {
        error "the dump spans [expr {$last - $first}] ns against a window of [dict get $window window_ns] ns"
    }
    set annotation [power_reports::annotation [flow_reports::read_file [file join $power annotation.rpt]]]
    if {[dict get $annotation unannotated] != 0} {
        error "[dict get $annotation unannotated] pins have no activity from the simulation"
    }
    set watts [power_reports::total_watts [flow_reports::read_file [file join $power power.rpt]]]
    set counts [power_reports::printed [flow_reports::read_file [file join $power counts.txt]] {cells flops clock_net_ff}]
    set clock_load_ua [power_reports::net_current_ua [expr {[dict get $counts clock_net_ff] * 1e-15}] $volts \
        [dict get $window window_edges] [dict get $window window_ns]]
} message]} {
    fail $message
}

puts "flow: routed in $seconds s, log in [file join build flow flow.log]"
puts "flow: tracking power from $intervals intervals of 4096 cycles after lock, reports in [file join build flow power]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = $violations"
puts "cells = [expr {int([dict get $counts cells])}]"
puts "flops = [expr {int([dict get $counts flops])}]"
puts [format "clock_net_ff = %.2f" [dict get $counts clock_net_ff]]
puts [format "controller_track_uw = %.3f" [expr {$watts * 1e6}]]
puts [format "controller_track_ua = %.3f" [power_reports::current_ua $watts $volts]]
puts [format "clock_net_track_ua = %.3f" $clock_load_ua]
