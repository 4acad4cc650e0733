# Controller power while tracking, read from openroad's reports and the
# netlist simulation that gave the activity

namespace eval power_reports {}

# A finite number, or an error naming what it should have been
proc power_reports::number {text what} {
    if {![string is double -strict $text]
            || [catch {expr {abs($text) < 1e30}} bounded] || !$bounded} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Total power in watts from report_power. The total must be the sum of its
# internal, switching and leakage parts, so that a cut or shifted line
# cannot pass as a figure.
proc power_reports::total_watts {text} {
    if {![regexp -line {^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        error "power report: no column heading in watts"
    }
    set lines [regexp -all -inline -line {^Total\s.*$} $text]
    if {[llength $lines] != 1} {
        error "power report: [llength $lines] Total lines"
    }
    set fields [lrange [lindex $lines 0] 1 end]
    if {[llength $fields] != 5 || ![regexp {^[0-9.]+%$} [lindex $fields 4]]} {
        error "power report: unreadable line '[lindex $lines 0]'"
    }
    lassign $fields internal switching leakage total
    set internal [number $internal "internal power"]
    set switching [number $switching "switching power"]
    set leakage [number $leakage "leakage power"]
    set total [number $total "total power"]
    if {$switching < 0 || $leakage < 0 || $total <= 0} {
        error "power report: a negative part or no total in '[lindex $lines 0]'"
    }
    if {abs($internal + $switching + $leakage - $total) > 1e-4 * $total} {
        error "power report: total $total is not the sum of $internal, $switching and $leakage"
    }
    return $total
}

# Pins annotated from the simulation and pins left without activity, from
# report_activity_annotation
proc power_reports::annotation {text} {
    set counts [dict create]
    foreach source {vcd unannotated} {
        set found [regexp -all -inline -line "^$source\\s+(\\d+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "activity annotation: no single '$source' count"
        }
        dict set counts $source [lindex $found 1]
    }
    if {[dict get $counts vcd] == 0} {
        error "activity annotation: no pin annotated from the simulation"
    }
    return $counts
}

# Figures printed as 'name = number', each exactly once
proc power_reports::printed {text names} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "simulation: $name is not printed once"
        }
        dict set figures $name [number [lindex $found 1] $name]
    }
    return $figures
}

# The dump window must hold a whole number of tracking intervals, at least
# minimum, with CLK_CTRL running on every cycle and one wake in each
# interval that moves the fine code. Returns the count of intervals.
proc power_reports::check_window {figures period_ns minimum} {
    dict with figures {}
    if {$interval_ns <= 0} {
        error "window: interval of $interval_ns ns"
    }
    set intervals [expr {round($window_ns / $interval_ns)}]
    if {abs($intervals * $interval_ns - $window_ns) > 1e-3} {
        error "window: $window_ns ns is not a whole number of $interval_ns ns intervals"
    }
    if {$intervals < $minimum} {
        error "window: $intervals intervals, at least $minimum needed"
    }
    set cycles [expr {round($window_ns / $period_ns)}]
    if {$window_edges != $cycles} {
        error "window: $window_edges CLK_CTRL edges in $cycles cycles"
    }
    if {$window_wakes != $intervals} {
        error "window: $window_wakes wakes in $intervals intervals"
    }
    if {$window_moves != $window_wakes} {
        error "window: the fine code moved $window_moves times in $window_wakes wakes"
    }
    return $intervals
}

# First and last time stamp of a VCD file, in ns
proc power_reports::vcd_span {path} {
    if {![file isfile $path]} {
        error "missing dump $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {![regexp {\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end} $text -> count unit]} {
        error "dump: no time scale"
    }
    set scale [expr {$count * [dict get {fs 1e-6 ps 1e-3 ns 1.0 us 1e3} $unit]}]
    set stamps [regexp -all -inline -line {^#\S*} $text]
    if {[llength $stamps] < 2} {
        error "dump: [llength $stamps] time stamps"
    }
    set previous -1
    foreach stamp $stamps {
        set value [string range $stamp 1 end]
        if {![string is digit -strict $value]} {
            error "dump: time stamp '$stamp'"
        }
        if {$value <= $previous} {
            error "dump: time stamp $value after $previous"
        }
        set previous $value
    }
    set first [string range [lindex $stamps 0] 1 end]
    return [list [expr {$first * $scale}] [expr {$previous * $scale}]]
}

# Supply current in uA of a total power at the Liberty's supply
proc power_reports::current_ua {watts volts} {
    if {$volts <= 0} {
        error "current: supply of $volts V"
    }
    return [expr {$watts / $volts * 1e6}]
}

# Supply current in uA that charging a net of farads takes, at volts, for a
# clock with the given rising edges over window_ns
proc power_reports::net_current_ua {farads volts edges window_ns} {
    if {$farads < 0 || $volts <= 0 || $edges < 0 || $window_ns <= 0} {
        error "net current: $farads F, $volts V, $edges edges in $window_ns ns"
    }
    return [expr {$farads * $volts * $edges / ($window_ns * 1e-9) * 1e6}]
}
