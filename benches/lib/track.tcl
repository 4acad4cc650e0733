# Figures of the track bench, from its waveform table and final values

source [file join [file dirname [info script]] hold.tcl]

namespace eval track {
    variable held_cycles 4
    variable settle_periods 2
    variable intervals {16 256 4096 65536}
}

# Value of a column at each instant (the last sample at or before it), in one
# pass. The instants must be in order.
proc track::sample {times values instants} {
    set result {}
    set index 0
    set count [llength $times]
    set current {}
    foreach instant $instants {
        while {$index < $count && [lindex $times $index] <= $instant} {
            set current [lindex $values $index]
            incr index
        }
        if {$current eq {}} {
            error "track: no sample at or before $instant"
        }
        lappend result $current
    }
    return $result
}

# Code changes seen at the given instants after start, as time, old and new
# code. The codes are read at CLK_IN rising edges, half a cycle away from any
# update, so a change is seen once and without the bits' skew.
proc track::changes {instants codes start} {
    set result {}
    set previous {}
    foreach instant $instants code $codes {
        if {$instant < $start} {
            continue
        }
        set code [expr {int(round($code))}]
        if {$previous ne {} && $code != $previous} {
            lappend result [list $instant $previous $code]
        }
        set previous $code
    }
    return $result
}

# Detector pulses after start as rise and fall pairs, the fall empty when the
# data ends inside the pulse
proc track::pulses {times values level start} {
    set rises [waves::after [waves::crossings $times $values $level rise] $start]
    set falls [waves::after [waves::crossings $times $values $level fall] $start]
    set result {}
    foreach rise $rises {
        set fall [lindex [waves::after $falls $rise] 0]
        lappend result [list $rise $fall]
    }
    return $result
}

proc track::first_at_or_after {edges time} {
    foreach edge $edges {
        if {$edge >= $time} {
            return $edge
        }
    }
    return {}
}

proc track::last_at_or_before {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge > $time} {
            break
        }
        set result $edge
    }
    return $result
}

# Supply between wakes and the extra charge of one wake, over whole reference
# periods. A wake's window runs from the clock edge before BPD_EN rises until
# settle_periods after it falls, so it holds the code update, and the
# windows between wakes take the rest. The current is in uA and the charge in
# uA s.
proc track::supply {times current clock_edges search_end wakes} {
    variable settle_periods
    set period [expr {([lindex $clock_edges end] - [lindex $clock_edges 0]) / ([llength $clock_edges] - 1)}]
    set settle [expr {$settle_periods * $period}]

    # between wakes
    set quiet_time 0.0
    set quiet_charge 0.0
    set starts [list $search_end]
    foreach wake $wakes {
        lassign $wake rise fall
        if {$fall ne {}} {
            lappend starts $fall
        }
    }
    foreach fall $starts {
        set start [track::first_at_or_after $clock_edges [expr {$fall + $settle}]]
        set next_rise {}
        foreach wake $wakes {
            if {[lindex $wake 0] > $fall} {
                set next_rise [lindex $wake 0]
                break
            }
        }
        if {$next_rise eq {}} {
            set next_rise [lindex $times end]
        }
        set stop [track::last_at_or_before $clock_edges $next_rise]
        if {$start eq {} || $stop eq {} || $stop - $start < 0.5 * $period} {
            continue
        }
        set quiet_time [expr {$quiet_time + $stop - $start}]
        set quiet_charge [expr {$quiet_charge + [waves::mean $times $current $start $stop] * ($stop - $start)}]
    }
    if {$quiet_time <= 0} {
        error "track: no whole reference period between wakes after lock"
    }
    set between [expr {$quiet_charge / $quiet_time}]

    # wakes
    set charges {}
    foreach wake $wakes {
        lassign $wake rise fall
        if {$fall eq {}} {
            continue
        }
        set start [track::last_at_or_before $clock_edges $rise]
        set stop [track::first_at_or_after $clock_edges [expr {$fall + $settle}]]
        if {$start eq {} || $stop eq {}} {
            continue
        }
        set total [expr {[waves::mean $times $current $start $stop] * ($stop - $start)}]
        lappend charges [expr {$total - $between * ($stop - $start)}]
    }
    if {[llength $charges] == 0} {
        error "track: no whole wake after lock"
    }
    return [list $between [hold::mean $charges] [llength $charges] $period]
}

proc track::figures {table finals} {
    variable held_cycles
    variable intervals

    lassign [relock::supplies $finals track] vdd vdd_drv
    set half [expr {$vdd / 2.0}]
    set times [waves::column $table time]
    set data_end [lindex $times end]

    # edges
    lassign [waves::clock_edges $table $half track] clock_edges period
    set reference_edges [waves::crossings $times [waves::column $table ref] $half rise]
    set feedback_edges [hold::feedback_edges $table]
    set release [lindex [waves::crossings $times [waves::column $table rst_n] $half rise] 0]
    if {$release eq {}} {
        error "track: reset is never released"
    }

    # lock
    set flagged [expr {[waves::final_value $finals range_flag] > $half || [waves::final_value $finals watchdog_flag] > $half}]
    set locked_at [lindex [waves::after [waves::crossings $times [waves::column $table locked] $half rise] $release] 0]
    if {$locked_at eq {} || $flagged} {
        return [dict create locked 0]
    }
    set figures [dict create \
        locked 1 \
        lock_cycles [calibrate::count_between $clock_edges $release $locked_at] \
        track_limit [expr {[waves::final_value $finals track_limit] > $half}]]

    # every CLK_FB edge after release
    set counted [relock::between $reference_edges $release [expr {$data_end - $period / 2.0}]]
    set pulses [relock::pulses $times [waves::column $table fb] $vdd_drv]
    set count [relock::count_edges $counted $pulses $period $data_end]
    dict set figures edges_counted [llength $counted]
    dict set figures missing_edges [dict get $count missing]
    dict set figures extra_edges [dict get $count extra]
    dict set figures runt_edges [dict get $count runts]
    dict set figures track_edge_errors [expr {[dict get $count missing] + [dict get $count extra] + [dict get $count runts]}]

    # codes after lock, read at the clock edges
    set after_lock [waves::after $clock_edges $locked_at]
    if {[llength $after_lock] < 2} {
        error "track: the run ends at the lock"
    }
    set fine_codes [track::sample $times [waves::column $table fine] $after_lock]
    set coarse_codes [track::sample $times [waves::column $table coarse] $after_lock]
    set fine_changes [track::changes $after_lock $fine_codes $locked_at]
    set steps 0
    foreach change $fine_changes {
        lassign $change at old new
        incr steps [expr {abs($new - $old)}]
    }
    dict set figures fine_at_lock [expr {int(round([lindex $fine_codes 0]))}]
    dict set figures fine_final [expr {int(round([lindex $fine_codes end]))}]
    dict set figures track_steps $steps
    dict set figures coarse_moves [llength [track::changes $after_lock $coarse_codes $locked_at]]
    dict set figures skew_locked_ps [hold::mean [calibrate::skews [lrange [waves::after $reference_edges $locked_at] 0 [expr {$held_cycles - 1}]] $feedback_edges]]

    # wakes and the supply while tracking
    set search_end [lindex [waves::after [waves::crossings $times [waves::column $table bpd_en] $half fall] $release] 0]
    if {$search_end eq {}} {
        error "track: BPD_EN never falls after release"
    }
    set wakes [track::pulses $times [waves::column $table bpd_en] $half $search_end]
    if {[llength $wakes] == 0} {
        return $figures
    }
    set leads {}
    set on_cycles {}
    foreach wake $wakes {
        lassign $wake rise fall
        set next [lindex [waves::after $reference_edges $rise] 0]
        if {$next ne {}} {
            lappend leads [expr {($next - $rise) * 1e9}]
        }
        if {$fall ne {}} {
            lappend on_cycles [expr {($fall - $rise) / $period}]
        }
    }
    dict set figures wakes [llength $on_cycles]
    if {[llength $leads] > 0} {
        dict set figures wake_lead_ns [tcl::mathfunc::min {*}$leads]
    }
    if {[llength $on_cycles] > 0} {
        dict set figures wake_cycles [hold::mean $on_cycles]
        lassign [track::supply $times [waves::column $table idd] $clock_edges $search_end $wakes] between charge wake_count
        dict set figures i_between_ua $between
        dict set figures q_wake_pc [expr {$charge * 1e6}]
        foreach interval $intervals {
            dict set figures idd_track_${interval}_ua [expr {$between + $charge / ($interval * $period)}]
        }
    }

    # droop
    set droop_start [waves::final_value $finals droop_start]
    set droop_end [waves::final_value $finals droop_end]
    if {$droop_start <= 0} {
        return $figures
    }
    if {!($locked_at < $droop_start && $droop_start < $droop_end && $droop_end < $data_end)} {
        error "track: lock and droop are out of order"
    }
    set supply [waves::column $table vdd_drv]
    dict set figures droop_mv [expr {1000.0 * ([relock::value_at $times $supply $droop_start] - [relock::value_at $times $supply $data_end])}]

    # The first step after the droop sets the direction of following. The
    # code has settled once it steps back, and the two codes it then moves
    # between are held from the last step of following to the end.
    set following [lmap change $fine_changes {expr {[lindex $change 0] > $droop_end ? $change : [continue]}}]
    if {[llength $following] == 0} {
        dict set figures track_followed 0
        return $figures
    }
    set first [lindex $following 0]
    set direction [expr {[lindex $first 2] - [lindex $first 1]}]
    set after_droop [lmap edge [waves::after $reference_edges $droop_end] {expr {$edge < [lindex $first 0] ? $edge : [continue]}}]
    if {[llength $after_droop] > 0} {
        dict set figures skew_after_droop_ps [hold::mean [calibrate::skews $after_droop $feedback_edges]]
    }
    set reversal {}
    set last_following $first
    foreach change [lrange $following 1 end] {
        if {([lindex $change 2] - [lindex $change 1]) * $direction < 0} {
            set reversal $change
            break
        }
        set last_following $change
    }
    if {$reversal eq {}} {
        dict set figures track_followed 0
        return $figures
    }
    set held [relock::between $reference_edges [lindex $last_following 0] [expr {$data_end - $period / 2.0}]]
    if {[llength [waves::after $held [lindex $reversal 0]]] < $held_cycles} {
        error "track: the run ends fewer than $held_cycles cycles after the code stepped back"
    }
    dict set figures track_followed 1
    dict set figures held_edges [llength $held]
    dict set figures track_residual_ps [hold::largest [calibrate::skews $held $feedback_edges]]
    return $figures
}
