#!/usr/bin/env tclsh
# Stock OpenROAD flow of the controller on sky130hd, and its routed figures

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $flow_dir lib reports.tcl]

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

puts "flow: routed in $seconds s, log in [file join build flow flow.log]"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = $violations"
