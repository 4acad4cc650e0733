# Tracking runs of the model: their lines, and the skew once a ramp has been followed

# TRACK_INTERVAL 01, so N = 256. The model's window figure does not depend
# on N once the ramp is counted in intervals, and 256 runs 16 times fewer
# cycles than 4096.
namespace eval tracking {
    variable interval_code 1
    variable lead_intervals 4
    variable ramp_intervals 32
    variable settle_intervals 8
    variable window_intervals 4
    variable ramp_drop_v 0.1
    variable phases {lead ramp settle window}
}

# Plusargs of a tracking run, less the ramp's own
proc tracking::arguments {} {
    variable interval_code
    variable lead_intervals
    variable ramp_intervals
    variable settle_intervals
    variable window_intervals
    return [list +mode=track +interval=$interval_code +lead=$lead_intervals +ramp_intervals=$ramp_intervals \
        +settle=$settle_intervals +window=$window_intervals]
}

# Lines "track PHASE INDEX FIRST LAST LOW HIGH UP DOWN MIN_SKEW MAX_SKEW LIMIT",
# one for every N cycles
proc tracking::lines {output} {
    variable phases
    set keys {index first last low high up down min_skew max_skew limit}
    set result {}
    foreach line [split $output "\n"] {
        if {![string match "track *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 11} {
            error "tracking: line '$line' does not hold eleven fields"
        }
        set values [lassign $fields phase]
        if {$phase ni $phases} {
            error "tracking: unknown phase '$phase' in line '$line'"
        }
        foreach key $keys value $values {
            set whole [expr {$key ni {min_skew max_skew}}]
            if {$whole ? ![string is integer -strict $value] : ![waves::is_number $value]} {
                error "tracking: $key '$value' in line '$line' is not a number"
            }
        }
        lappend result [dict create phase $phase {*}[concat {*}[lmap key $keys value $values {list $key $value}]]]
    }
    if {[llength $result] == 0} {
        error "tracking: the model printed no tracking line"
    }
    return $result
}

# Lines in the order of the phases, with the counts given, each starting on
# the fine code that the one before ended on, every code within 0 to 31 and
# every low no higher than its high
proc tracking::check {lines counts start_fine} {
    variable phases
    set expected {}
    foreach phase $phases count $counts {
        for {set index 0} {$index < $count} {incr index} {
            lappend expected [list $phase $index]
        }
    }
    set got [lmap line $lines {list [dict get $line phase] [dict get $line index]}]
    if {$got ne $expected} {
        error "tracking: the lines run [tracking::summary $got], expected [tracking::summary $expected]"
    }
    set fine $start_fine
    foreach line $lines {
        dict with line {
            if {$first != $fine} {
                error "tracking: $phase $index starts at fine $first after $fine"
            }
            foreach code [list $first $last $low $high] {
                if {$code < 0 || $code > 31} {
                    error "tracking: $phase $index has fine code $code"
                }
            }
            if {$low > min($first, $last) || $high < max($first, $last) || $min_skew > $max_skew} {
                error "tracking: $phase $index has a low above its high"
            }
            set fine $last
        }
    }
}

proc tracking::summary {pairs} {
    set counts {}
    foreach pair $pairs {
        dict incr counts [lindex $pair 0]
    }
    return [join [lmap {phase count} $counts {string cat "$count $phase"}] ", "]
}

# Figures of one run: the lock before tracking, the largest skew either way
# over the window, the codes and steps, and the largest skew while the ramp
# ran and the tracking settled
# Without a lock the run has nothing to track, so only the lock's figures
# come back and the rows on the window's skew find no figure.
proc tracking::figures {output prefix counts} {
    set start [tables::printed $output ${prefix}_lock_fine]
    set lock [dict create \
        locked [tables::printed $output ${prefix}_lock_locked] \
        coarse [tables::printed $output ${prefix}_lock_coarse] \
        fine_lock $start \
        lock_skew_ps [tables::printed $output ${prefix}_lock_skew_ps]]
    if {[dict get $lock locked] != 1} {
        return $lock
    }
    set lines [tracking::lines $output]
    tracking::check $lines $counts $start

    set window [lmap line $lines {expr {[dict get $line phase] eq "window" ? $line : [continue]}}]
    set following [lmap line $lines {expr {[dict get $line phase] in {ramp settle} ? $line : [continue]}}]
    return [dict merge $lock [dict create \
        skew_ps [tracking::largest $window] \
        ramp_skew_ps [tracking::largest $following] \
        fine_end [dict get [lindex $lines end] last] \
        fine_low [tcl::mathfunc::min {*}[lmap line $window {dict get $line low}]] \
        fine_high [tcl::mathfunc::max {*}[lmap line $window {dict get $line high}]] \
        steps_up [tcl::mathop::+ {*}[lmap line $lines {dict get $line up}]] \
        steps_down [tcl::mathop::+ {*}[lmap line $lines {dict get $line down}]] \
        limit [tcl::mathfunc::max {*}[lmap line $lines {dict get $line limit}]]]]
}

# Largest |skew| over some lines
proc tracking::largest {lines} {
    if {[llength $lines] == 0} {
        error "tracking: no line to take the skew from"
    }
    return [tcl::mathfunc::max {*}[lmap line $lines {
        expr {max(abs([dict get $line min_skew]), abs([dict get $line max_skew]))}
    }]]
}
