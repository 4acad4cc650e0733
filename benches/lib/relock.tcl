# Figures of the reset_after_lock bench, from its waveform table and final values

source [file join [file dirname [info script]] calibrate.tcl]

namespace eval relock {
    variable held_cycles 4
    variable low_fraction 0.1
    variable high_fraction 0.9
    variable runt_fraction 0.25
    variable period_tolerance 0.1
}

# Pulses of a clock: each stretch above the low threshold. For each pulse the
# dict holds its start and stop at the low threshold (stop empty if the data
# ends inside it), its first mid-level rise and last mid-level fall (empty if
# none), and how often it rises through the middle and through the high level.
proc relock::pulses {times values swing} {
    variable low_fraction
    variable high_fraction
    set low [expr {$low_fraction * $swing}]
    set middle [expr {0.5 * $swing}]
    set high [expr {$high_fraction * $swing}]

    set result {}
    set pulse {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time eq {}} {
            if {$value > $low} {
                set pulse [dict create start $time stop {} rise {} fall {} middle_rises 0 high_rises [expr {$value > $high}]]
            }
            set previous_time $time
            set previous_value $value
            continue
        }

        # crossings between the previous sample and this one, in level order
        # for a rise and in reverse for a fall
        if {$value > $previous_value} {
            set levels [list $low $middle $high]
        } else {
            set levels [list $high $middle $low]
        }
        foreach level $levels {
            set rose [expr {$previous_value <= $level && $value > $level}]
            set fell [expr {$previous_value > $level && $value <= $level}]
            if {!$rose && !$fell} {
                continue
            }
            set at [expr {$previous_time + ($level - $previous_value) / double($value - $previous_value) * ($time - $previous_time)}]
            if {$level == $low} {
                if {$rose} {
                    set pulse [dict create start $at stop {} rise {} fall {} middle_rises 0 high_rises 0]
                } elseif {$pulse ne {}} {
                    dict set pulse stop $at
                    lappend result $pulse
                    set pulse {}
                }
            } elseif {$pulse ne {}} {
                if {$level == $middle && $rose} {
                    dict incr pulse middle_rises
                    if {[dict get $pulse rise] eq {}} {
                        dict set pulse rise $at
                    }
                } elseif {$level == $middle} {
                    dict set pulse fall $at
                } elseif {$rose} {
                    dict incr pulse high_rises
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$pulse ne {}} {
        lappend result $pulse
    }
    return $result
}

# A whole edge passes the low and the high level once, rises through the
# middle once and stays above it for a quarter period at least. A pulse that
# the data cuts off is measured to the last sample.
proc relock::is_runt {pulse period data_end} {
    variable runt_fraction
    if {[dict get $pulse middle_rises] != 1 || [dict get $pulse high_rises] != 1} {
        return 1
    }
    set fall [dict get $pulse fall]
    if {$fall eq {} || $fall < [dict get $pulse rise]} {
        if {[dict get $pulse stop] ne {}} {
            return 1
        }
        set fall $data_end
    }
    return [expr {$fall - [dict get $pulse rise] < $runt_fraction * $period}]
}

# Edge count of CLK_FB in a slot of one period around each REF edge. A runt
# in place of an edge counts both as a runt and as a missing edge.
proc relock::count_edges {reference_edges pulses period data_end} {
    set missing 0
    set extra 0
    set runts 0
    set good 0
    set worst {}
    foreach edge $reference_edges {
        set start [expr {$edge - $period / 2.0}]
        set stop [expr {$edge + $period / 2.0}]
        set whole {}
        foreach pulse $pulses {
            set at [dict get $pulse rise]
            if {$at eq {}} {
                set at [dict get $pulse start]
            }
            if {$at < $start || $at >= $stop} {
                continue
            }
            if {[relock::is_runt $pulse $period $data_end]} {
                incr runts
            } else {
                lappend whole $at
            }
        }
        if {[llength $whole] == 0} {
            incr missing
            continue
        }
        incr good [llength $whole]
        incr extra [expr {[llength $whole] - 1}]
        set skew [expr {([lindex $whole 0] - $edge) * 1e12}]
        if {$worst eq {} || abs($skew) > abs($worst)} {
            set worst $skew
        }
    }
    return [dict create missing $missing extra $extra runts $runts good $good worst_skew_ps $worst]
}

# Value of a column at the last sample at or before a time
proc relock::value_at {times values time} {
    set result {}
    foreach sample_time $times value $values {
        if {$sample_time > $time} {
            break
        }
        set result $value
    }
    if {$result eq {}} {
        error "relock: no sample at or before $time"
    }
    return $result
}

proc relock::code_at {table time} {
    set times [waves::column $table time]
    set coarse [expr {int(round([relock::value_at $times [waves::column $table coarse] $time]))}]
    set fine [expr {int(round([relock::value_at $times [waves::column $table fine] $time]))}]
    return [expr {100 * $coarse + $fine}]
}

# First time after start at which either code column changes
proc relock::code_change {table start} {
    set previous {}
    foreach time [waves::column $table time] coarse [waves::column $table coarse] fine [waves::column $table fine] {
        if {$time < $start} {
            continue
        }
        set code [list $coarse $fine]
        if {$previous ne {} && $code ne $previous} {
            return $time
        }
        set previous $code
    }
    return {}
}

proc relock::largest_skew {reference_edges feedback_edges} {
    set result 0.0
    foreach skew [calibrate::skews $reference_edges $feedback_edges] {
        set result [expr {max($result, abs($skew))}]
    }
    return $result
}

proc relock::first_after {edges time what} {
    set edge [lindex [waves::after $edges $time] 0]
    if {$edge eq {}} {
        error "relock: $what"
    }
    return $edge
}

proc relock::last_before {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge >= $time} {
            break
        }
        set result $edge
    }
    return $result
}

# Edges in the window (start, stop]
proc relock::between {edges start stop} {
    return [lmap edge $edges {expr {$edge > $start && $edge <= $stop ? $edge : [continue]}}]
}

# VDD and VDD_DRV at the end of a run, both above zero
proc relock::supplies {finals who} {
    set vdd [waves::final_value $finals vdd]
    set vdd_drv [waves::final_value $finals vdd_drv]
    if {$vdd <= 0 || $vdd_drv <= 0} {
        error "$who: supplies of $vdd V and $vdd_drv V at the end of the run"
    }
    return [list $vdd $vdd_drv]
}

proc relock::figures {table finals} {
    variable held_cycles
    variable period_tolerance

    lassign [relock::supplies $finals relock] vdd vdd_drv
    set half [expr {$vdd / 2.0}]
    set times [waves::column $table time]
    set data_end [lindex $times end]

    # clock and reference edges
    lassign [waves::clock_edges $table $half relock] clock_edges period
    set reference_edges [waves::crossings $times [waves::column $table ref] $half rise]
    set feedback_edges [waves::crossings $times [waves::column $table fb] [expr {$vdd_drv / 2.0}] rise]

    # power-up lock, reset and relock
    set reset [waves::column $table rst_n]
    set locked [waves::column $table locked]
    set releases [waves::crossings $times $reset $half rise]
    set locked_rises [waves::crossings $times $locked $half rise]
    set first_release [relock::first_after $releases 0 "reset is never released"]
    set first_lock [relock::first_after $locked_rises $first_release "no lock before the reset"]
    set assertion [relock::first_after [waves::crossings $times $reset $half fall] $first_lock "reset is never asserted after lock"]
    set release [relock::first_after $releases $assertion "reset is not released after lock"]
    set relock [lindex [waves::after $locked_rises $release] 0]
    set clock_edge [relock::last_before $clock_edges $assertion]
    if {$clock_edge eq {}} {
        error "relock: no reference clock edge before the reset"
    }

    # what the reset did while held
    set locked_cleared [expr {[relock::value_at $times $locked $release] < $half}]
    set detector_on [expr {[relock::value_at $times [waves::column $table bpd_en] $release] > $half}]
    set load [relock::code_change $table $assertion]
    if {$load ne {} && $load > $release} {
        set load {}
    }

    # held cycles before the reset and after the relock
    set before [lmap edge [waves::after $reference_edges $first_lock] {expr {$edge < $assertion - $period / 2.0 ? $edge : [continue]}}]
    set before [lrange $before end-[expr {$held_cycles - 1}] end]
    if {[llength $before] < $held_cycles} {
        error "relock: fewer than $held_cycles REF edges between lock and reset"
    }
    set held {}
    if {$relock ne {}} {
        set held [lrange [waves::after $reference_edges $relock] 0 [expr {$held_cycles - 1}]]
    }

    # counting window: from the REF edge the reset came with, to the last
    # held cycle after the relock, or to the end of the run
    set window_start [expr {$assertion - $period / 2.0}]
    if {[llength $held] == $held_cycles} {
        set window_stop [lindex $held end]
    } else {
        set window_stop [expr {$data_end - $period / 2.0}]
    }
    set counted [relock::between $reference_edges $window_start $window_stop]
    if {[llength $counted] < 2} {
        error "relock: fewer than two REF edges after the reset"
    }
    if {[lindex $counted end] + $period / 2.0 > $data_end} {
        error "relock: the run ends inside the counting window"
    }
    foreach earlier [lrange $counted 0 end-1] later [lrange $counted 1 end] {
        if {abs($later - $earlier - $period) > $period_tolerance * $period} {
            error "relock: REF edges at $earlier and $later are not one period apart"
        }
    }
    set pulses [relock::pulses $times [waves::column $table fb] $vdd_drv]
    set count [relock::count_edges $counted $pulses $period $data_end]

    # state at the end of the run
    set flagged [expr {[waves::final_value $finals range_flag] > $half || [waves::final_value $finals watchdog_flag] > $half}]
    set detector_left_on [expr {[waves::final_value $finals bpd_en] > $half}]
    set relocked [expr {
        $relock ne {} && $locked_cleared && $detector_on && !$flagged && !$detector_left_on
        && [llength $held] == $held_cycles
    }]

    set figures [dict create \
        relocked $relocked \
        reset_edge_errors [expr {[dict get $count missing] + [dict get $count extra] + [dict get $count runts]}] \
        missing_edges [dict get $count missing] \
        extra_edges [dict get $count extra] \
        runt_edges [dict get $count runts] \
        edges_counted [llength $counted] \
        feedback_edges [dict get $count good] \
        reset_delay_ns [expr {($assertion - $clock_edge) * 1e9}] \
        reset_low_ns [expr {($release - $assertion) * 1e9}] \
        locked_cleared $locked_cleared \
        detector_on_in_reset $detector_on \
        lock_cycles [calibrate::count_between $clock_edges $first_release $first_lock] \
        residual_before_ps [relock::largest_skew $before $feedback_edges] \
        codes_before [relock::code_at $table $assertion] \
        codes_in_reset [relock::code_at $table $release] \
        codes_after [relock::code_at $table $data_end]]
    if {[dict get $count worst_skew_ps] ne {}} {
        dict set figures worst_skew_ps [dict get $count worst_skew_ps]
    }
    if {$load ne {}} {
        dict set figures code_load_ns [expr {($load - $clock_edge) * 1e9}]
    }
    if {$relock ne {}} {
        dict set figures relock_cycles [calibrate::count_between $clock_edges $release $relock]
    }
    if {[llength $held] > 0} {
        dict set figures residual_ps [relock::largest_skew $held $feedback_edges]
    }
    return $figures
}
