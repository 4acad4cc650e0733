#!/usr/bin/env tclsh
# Model bench of the deskew channel, run by signoff once a corner: tables from
# block runs, the planted-skew sweep on the model, the model's lock against
# the transistors' lock, and the drift from 0 to 85 C

set here [file dirname [file normalize [info script]]]
source [file join $here lib tables.tcl]
source [file join $here lib sweep.tcl]
source [file join $here .. benches lib calibrate.tcl]

namespace eval bench {
    variable root [file dirname $::here]
    variable held_cycles 4
    variable parallel_runs 2
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set"
    }
    return $::env($name)
}

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice runs, one thread each, at most parallel_runs at a time
# Each run gets its own folder. A run fails on a non-zero exit, an error
# line in its log or a missing final.txt where the deck writes one.
proc bench::simulate {runs} {
    variable parallel_runs
    variable running 0
    variable failures {}
    set waiting $runs
    while {[llength $waiting] > 0 || $running > 0} {
        while {[llength $waiting] > 0 && $running < $parallel_runs} {
            set waiting [lassign $waiting folder deck]
            file mkdir $folder
            bench::write [file join $folder run.sp] $deck
            set pipe [open "|sh -c {cd $folder && exec ngspice -b run.sp > run.log 2>&1}" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list bench::finished $folder $pipe]
            incr running
        }
        vwait bench::running
    }
    if {[llength $failures] > 0} {
        error "bench: [join $failures {; }]"
    }
}

proc bench::finished {folder pipe} {
    variable running
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "[file tail $folder]: ngspice failed ($message)"
    } else {
        lappend failures {*}[bench::run_failures $folder]
    }
    incr running -1
}

proc bench::run_failures {folder} {
    set failures {}
    set log [bench::read_text [file join $folder run.log]]
    if {[regexp -line {^\s*(Error|ERROR)\y.*$} $log line]} {
        lappend failures "[file tail $folder]: $line"
    }
    if {[regexp {wrdata waves.txt} [bench::read_text [file join $folder run.sp]]]
        && ![file exists [file join $folder final.txt]]} {
        lappend failures "[file tail $folder]: no final.txt"
    }
    return $failures
}

proc bench::codes_deck {folder cycles builder header netlist} {
    file mkdir $folder
    set codes [file join $folder codes.txt]
    bench::write $codes [codes::source_table $cycles]
    return [$builder $header $netlist $codes [codes::stop_time $cycles]]
}


# Tables at the corner from five block runs, and any other runs that need no
# table, in the same batch
proc bench::corner_tables {dir header netlist {others {}}} {
    set sweeps [dict create coarse [tables::coarse_cycles] fine [tables::fine_cycles] \
        anchor [tables::held_cycles 16 16 $bench::held_cycles]]
    set runs {}
    dict for {name cycles} $sweeps {
        set builder [expr {$name eq "anchor" ? "tables::channel_deck" : "tables::tile_deck"}]
        lappend runs [file join $dir $name] [bench::codes_deck [file join $dir $name] $cycles $builder $header $netlist]
    }
    lappend runs [file join $dir driver] [tables::driver_deck $header $netlist]
    lappend runs [file join $dir detector] [tables::bpd_deck $header $netlist]
    bench::simulate [concat $others $runs]

    dict for {name cycles} $sweeps {
        set delays($name) [tables::run_delays [file join $dir $name] $cycles]
    }
    lassign [waves::read_run [file join $dir driver]] driver_table driver_finals
    set rows [tables::driver_rows $driver_table $driver_finals]
    set detector [tables::echoed [file join $dir detector run.log] {bracket_ok offset_ps resolve_ps}]
    if {[dict get $detector bracket_ok] != 1} {
        error "bench: the detector run did not bracket its decision point"
    }
    set tables [tables::combine $delays(coarse) $delays(fine) $delays(anchor) $rows]
    dict set tables offset_ps [dict get $detector offset_ps]
    dict set tables resolve_ps [dict get $detector resolve_ps]
    dict set tables anchor_skew_ps [tables::mean_of $delays(anchor) skew_ps]
    return $tables
}

proc bench::write_tables {path tables temperature note} {
    bench::write $path [tables::file_text $tables $::env(SIGNOFF_CORNER) $::env(SIGNOFF_VDD) $temperature \
        [dict get $tables offset_ps] [dict get $tables resolve_ps] $note]
}

# The model in Icarus with the controller's RTL
proc bench::icarus {dir arguments} {
    variable root
    set image [file join $dir model.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -Wall -Wno-timescale -I [file join $root model] -o $image \
            [file join $root model deskew_model.sv] [file join $root model model_bench.sv] \
            {*}[lmap name {deskew_ctrl updown_counter ripple_prescaler clock_gate} {file join $root rtl $name.sv}] 2>@1
    }
    set output [exec vvp -n $image {*}$arguments 2>@1]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "bench: the model stopped: $line"
    }
    return $output
}

proc bench::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Tables, sweep, lock and drift
# The transistor calibration needs no table, so it runs beside the table
# runs. The drift runs hold the codes that the model locks at.
proc bench::model {dir header netlist} {
    variable held_cycles
    set corner_temperature [bench::environment SIGNOFF_TEMP]
    set calibrate_dir [file join $dir calibrate]
    set tables [bench::corner_tables $dir $header $netlist \
        [list $calibrate_dir [tables::calibrate_deck $header $netlist]]]
    set corner_file [file join $dir tables.txt]
    bench::write_tables $corner_file $tables $corner_temperature \
        "corner [bench::environment SIGNOFF_CORNER], from block runs of the model bench, extracted fine_line and bpd"

    # sweep on the nominal net
    set output [bench::icarus $dir [list +tables=$corner_file +mode=sweep +cnet=1.0 +drop=0 \
        +from=$sweep::from_ps +to=$sweep::to_ps +step=$sweep::step_ps]]
    bench::write [file join $dir sweep.log] $output
    set points [sweep::points $output]
    set range [sweep::table_range $tables 1.0 0.0]
    set judged [sweep::judge $points $range [dict get $tables offset_ps]]

    # model lock
    set drop [expr {[bench::environment SIGNOFF_VDD] - [bench::environment SIGNOFF_VDD_DRV]}]
    set output [bench::icarus $dir [list +tables=$corner_file +mode=lock +cnet=$tables::planted_cnet_pf +drop=$drop]]
    bench::write [file join $dir model_lock.log] $output
    set coarse [tables::printed $output model_coarse]
    set fine [tables::printed $output model_fine]
    set model_locked [tables::printed $output model_locked]
    set model_delay [tables::printed $output model_delay_ps]

    # transistor lock
    lassign [waves::read_run $calibrate_dir] table finals
    set figures [calibrate::figures $table $finals]
    if {![dict get $figures locked]} {
        error "bench: the transistor channel did not lock (codes [dict get $figures codes])"
    }
    set transistor_delay [tables::held_delay $table $finals $held_cycles]

    # drift: the model's codes held, its tables moved to 0 and 85 C
    set runs {}
    foreach {name temperature} {cold 0 hot 85} {
        set folder [file join $dir $name]
        lappend runs $folder [bench::codes_deck $folder [tables::held_cycles $coarse $fine $held_cycles] \
            tables::channel_deck [tables::header_with_temperature $header $folder $temperature] $netlist]
    }
    bench::simulate $runs
    foreach {name temperature} {cold 0 hot 85} {
        set held [tables::run_delays [file join $dir $name] [tables::held_cycles $coarse $fine $held_cycles]]
        set moved [tables::moved $tables $held $coarse $fine]
        dict set moved offset_ps [dict get $tables offset_ps]
        dict set moved resolve_ps [dict get $tables resolve_ps]
        set path($name) [file join $dir tables_$name.txt]
        bench::write_tables $path($name) $moved $temperature \
            "delays at codes $coarse, $fine from the run at $temperature C, the other codes from the corner"
    }
    set output [bench::icarus $dir [list +tables=$corner_file +mode=lock +cnet=$tables::planted_cnet_pf +drop=$drop \
        +cold=$path(cold) +hot=$path(hot)]]
    bench::write [file join $dir model_drift.log] $output
    set locked_skew [tables::printed $output model_skew_ps]
    set drift [tables::drift $output]

    bench::say late_limit_ps [dict get $range late_limit_ps]
    bench::say early_limit_ps [dict get $range early_limit_ps]
    bench::say earlier_ps [dict get $range earlier_ps]
    bench::say later_ps [dict get $range later_ps]
    bench::say sweep_points [llength $points]
    bench::say sweep_failures [dict get $judged failures]
    foreach plant {300 -300} name {late_300_locked early_300_locked} {
        bench::say $name [sweep::locked_at $points $plant]
    }
    foreach line [dict get $judged notes] {
        puts $line
    }
    bench::say model_locked $model_locked
    bench::say model_coarse $coarse
    bench::say model_fine $fine
    bench::say model_delay_ps $model_delay
    bench::say transistor_locked [dict get $figures locked]
    bench::say transistor_coarse [dict get $figures coarse_code]
    bench::say transistor_fine [dict get $figures fine_code]
    bench::say transistor_delay_ps $transistor_delay
    bench::say delay_difference_ps [expr {$model_delay - $transistor_delay}]
    bench::say delay_error_ps [expr {abs($model_delay - $transistor_delay)}]
    bench::say offset_ps [dict get $tables offset_ps]
    bench::say skew_locked_ps $locked_skew
    bench::say skew_cold_ps [dict get $drift cold_ps]
    bench::say skew_hot_ps [dict get $drift hot_ps]
    bench::say drift_ps [dict get $drift drift_ps]
}

proc tables::header_with_temperature {header folder temperature} {
    file mkdir $folder
    set path [file join $folder header.spice]
    bench::write $path [tables::header_at [bench::read_text $header] $temperature]
    return $path
}

if {[llength $argv] != 0} {
    puts stderr "usage: tclsh model/bench.tcl"
    exit 2
}
if {[catch {
    set dir [bench::environment SIGNOFF_DIR]
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]
    bench::model $dir $header $netlist
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
