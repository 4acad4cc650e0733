#!/usr/bin/env tclsh
# Logic bench: the controller around the model, and the reset test on the RTL and the mapped netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build logic_bench]
set tables [file join $root tests cases model_tables_typical.txt]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set rtl [lmap name {deskew_ctrl updown_counter ripple_prescaler clock_gate} {file join $root rtl $name.sv}]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# One Icarus run; its output must hold each name once as a whole number
proc simulate {name sources arguments figures {defines {}}} {
    global build root
    set image [file join $build $name.vvp]
    if {[catch {exec iverilog -g2012 -Wno-timescale {*}$defines -I [file join $root model] \
            -o $image {*}$sources 2>@1} message]} {
        fail "$name does not compile: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        fail "$name stopped: [lindex [split $output \n] end]"
    }
    set channel [open [file join $build $name.log] w]
    puts $channel $output
    close $channel
    set result [dict create output $output]
    foreach figure $figures {
        set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
        if {[llength $values] != 2} {
            fail "$name does not print $figure once"
        }
        dict set result $figure [lindex $values 1]
    }
    return $result
}

file mkdir $build

# controller around the model
set run [simulate channel_check \
    [list [file join $root model deskew_model.sv] {*}$rtl [file join $root tests logic channel_check.sv]] \
    [list +tables=$tables] {cases failures}]
set output [dict get $run output]
set passed [regexp -all -line {^PASS \S+$} $output]
set failed [regexp -all -line {^FAIL \S+: .*$} $output]
if {$passed + $failed != [dict get $run cases] || $failed != [dict get $run failures]} {
    fail "channel_check printed $passed passes and $failed failures for [dict get $run cases] cases"
}
foreach line [regexp -all -inline -line {^FAIL .*$} $output] {
    puts $line
}

# reset test, RTL and mapped netlist
if {[catch {exec make -s -C $root synth 2>@1} message]} {
    fail "the mapped netlist does not build: [lindex [split $message \n] end]"
}
set reset_rtl [simulate reset_rtl [list {*}$rtl [file join $root tests logic reset_check.sv]] {} \
    {reset_checks unknown_outputs}]
set reset_mapped [simulate reset_mapped \
    [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
        [file join $root build synth deskew_ctrl.v] [file join $root tests logic reset_check.sv]] {} \
    {reset_checks unknown_outputs} {-DFUNCTIONAL -DUNIT_DELAY=#1}]

puts "cases = [dict get $run cases]"
puts "failures = [dict get $run failures]"
puts "unknown_outputs_rtl = [dict get $reset_rtl unknown_outputs]"
puts "unknown_outputs_mapped = [dict get $reset_mapped unknown_outputs]"
puts "unknown_outputs = [expr {[dict get $reset_rtl unknown_outputs] + [dict get $reset_mapped unknown_outputs]}]"
