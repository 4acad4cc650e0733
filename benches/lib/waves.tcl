# Waveform tables written by ngspice wrdata, and the edge arithmetic on them

namespace eval waves {
    variable end_tolerance 1e-5
}

# Read a table written with wr_singlescale and wr_vecnames. Returns a dict of
# column name to list of values, the first column under "time".
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waves: $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waves: $path has no time column"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns [waves::short_name $name] {}
    }
    set keys [dict keys $columns]
    set count [llength $keys]

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "waves: $path line $row has [llength $fields] fields, expected $count"
        }
        foreach key $keys value $fields {
            if {![waves::is_number $value]} {
                error "waves: $path line $row: '$value' is not a number"
            }
            dict lappend columns $key $value
        }
    }
    return $columns
}

# A finite decimal number, so nan and inf are refused
proc waves::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# v(ref) and ref both name the vector ref
proc waves::short_name {name} {
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        return $inner
    }
    return $name
}

proc waves::column {table name} {
    if {![dict exists $table $name]} {
        error "waves: no column $name"
    }
    return [dict get $table $name]
}

# Times where values cross level in the given direction (rise or fall),
# interpolated linearly between samples
# Rising edges of the reference clock and its mean period over the run
proc waves::clock_edges {table level owner} {
    set edges [waves::crossings [waves::column $table time] [waves::column $table clk_in] $level rise]
    if {[llength $edges] < 2} {
        error "$owner: fewer than two reference clock edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [list $edges $period]
}

proc waves::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "waves: direction must be rise or fall"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Time average of values between start and stop, trapezoidal
proc waves::mean {times values start stop} {
    if {$stop <= $start} {
        error "waves: empty averaging window"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            if {$right > $left} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
                set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
                set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "waves: averaging window outside the data"
    }
    return [expr {$area / ($stop - $start)}]
}

proc waves::minimum {times values start stop} {
    set result {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && ($result eq {} || $value < $result)} {
            set result $value
        }
    }
    if {$result eq {}} {
        error "waves: no samples between $start and $stop"
    }
    return $result
}

proc waves::maximum {times values start stop} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [expr {-[waves::minimum $times $negated $start $stop]}]
}

# Edges after a time, and the edge of a list nearest to a time
proc waves::after {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge > $time} {
            lappend result $edge
        }
    }
    return $result
}

proc waves::nearest {edges time} {
    set best {}
    foreach edge $edges {
        if {$best eq {} || abs($edge - $time) < abs($best - $time)} {
            set best $edge
        }
    }
    return $best
}

# Run folder of a post script: its one argument, or SIGNOFF_DIR
proc waves::run_folder {script arguments} {
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    puts stderr "$script: give the run folder, or set SIGNOFF_DIR"
    exit 2
}

# Key-value lines "final NAME VALUE" written by a deck's echo
proc waves::read_final {path} {
    if {![file readable $path]} {
        error "waves: no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set result [dict create]
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^final\s+(\S+)\s+(\S+)\s*$} $line -> name value]
            || ![waves::is_number $value]} {
            error "waves: $path line $row is not 'final NAME NUMBER'"
        }
        dict set result $name $value
    }
    return $result
}

proc waves::final_value {finals name} {
    if {![dict exists $finals $name]} {
        error "waves: no final value $name"
    }
    return [dict get $finals $name]
}

# Waveform table and final values of one run folder
# The deck writes the time of its last point as "final end_time", and a
# waveform that stops short of it is refused. ngspice's echo keeps six
# digits, hence the relative tolerance.
proc waves::read_run {folder} {
    set table [waves::read [file join $folder waves.txt]]
    set finals [waves::read_final [file join $folder final.txt]]
    waves::check_end $table $finals [file join $folder waves.txt]
    return [list $table $finals]
}

proc waves::check_end {table finals path} {
    variable end_tolerance
    set end [waves::final_value $finals end_time]
    set last [lindex [waves::column $table time] end]
    if {$end <= 0} {
        error "waves: run end $end is not a positive time"
    }
    if {abs($last - $end) > $end_tolerance * $end} {
        error "waves: $path ends at $last s, the run at $end s"
    }
}
