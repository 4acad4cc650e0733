#!/usr/bin/env tclsh
# Writes the d_source code tables of the range and fine benches

source [file join [file dirname [info script]] lib codes.tcl]

foreach {name sequence} {range range_sequence fine fine_sequence} {
    set channel [open [file join [file dirname [info script]] $name.codes] w]
    puts -nonewline $channel [codes::source_table [codes::$sequence]]
    close $channel
}
