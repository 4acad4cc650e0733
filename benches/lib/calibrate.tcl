# Figures of the calibrate bench, from its waveform table and final values

source [file join [file dirname [info script]] waves.tcl]

namespace eval calibrate {
    variable held_cycles 4
    variable edge_limit_ps 30.0
    variable no_lock_cycles 104
}

# Skew of each REF edge against the nearest CLK_FB edge, in ps
proc calibrate::skews {reference_edges feedback_edges} {
    set result {}
    foreach edge $reference_edges {
        set partner [waves::nearest $feedback_edges $edge]
        if {$partner eq {}} {
            error "calibrate: no CLK_FB edge to pair with REF at $edge"
        }
        lappend result [expr {($partner - $edge) * 1e12}]
    }
    return $result
}

proc calibrate::count_between {edges start stop} {
    set count 0
    foreach edge $edges {
        if {$edge > $start && $edge <= $stop} {
            incr count
        }
    }
    return $count
}

proc calibrate::figures {table finals} {
    variable held_cycles
    variable edge_limit_ps
    variable no_lock_cycles

    set vdd [waves::final_value $finals vdd]
    set vdd_drv [waves::final_value $finals vdd_drv]
    set half [expr {$vdd / 2.0}]
    set times [waves::column $table time]

    # edges
    set release [lindex [waves::crossings $times [waves::column $table rst_n] $half rise] 0]
    if {$release eq {}} {
        error "calibrate: reset is never released"
    }
    lassign [waves::clock_edges $table $half calibrate] clock_edges period
    set reference_edges [waves::crossings $times [waves::column $table ref] $half rise]
    set feedback_edges [waves::crossings $times [waves::column $table fb] [expr {$vdd_drv / 2.0}] rise]
    set locked_edge [lindex [waves::after [waves::crossings $times [waves::column $table locked] $half rise] $release] 0]

    # state at the end of the run
    set range_flag [expr {[waves::final_value $finals range_flag] > $half}]
    set watchdog_flag [expr {[waves::final_value $finals watchdog_flag] > $half}]
    set detector_enabled [expr {[waves::final_value $finals bpd_en] > $half}]
    set coarse [expr {int(round([waves::final_value $finals coarse]))}]
    set fine [expr {int(round([waves::final_value $finals fine]))}]

    # lock time
    set flagged [expr {$range_flag || $watchdog_flag}]
    if {$locked_edge ne {} && !$flagged} {
        set lock_cycles [calibrate::count_between $clock_edges $release $locked_edge]
    } else {
        set lock_cycles $no_lock_cycles
    }

    # held cycles: after LOCKED, or the last ones of the run
    if {$locked_edge ne {}} {
        set held [lrange [waves::after $reference_edges $locked_edge] 0 [expr {$held_cycles - 1}]]
    } else {
        set held [lrange $reference_edges end-[expr {$held_cycles - 1}] end]
    }
    if {[llength $held] == 0} {
        error "calibrate: no REF edge to judge"
    }
    set skews [calibrate::skews $held $feedback_edges]
    set residual 0.0
    foreach skew $skews {
        set residual [expr {max($residual, abs($skew))}]
    }

    # edge counts and swing over the run after release
    set first [lindex [waves::after $reference_edges $release] 0]
    set window_start [expr {$first - $period / 2.0}]
    set window_stop [expr {[lindex $reference_edges end] + $period / 2.0}]
    if {$window_stop > [lindex $times end]} {
        set window_stop [lindex $times end]
    }
    set reference_count [calibrate::count_between $reference_edges $window_start $window_stop]
    set feedback_count [calibrate::count_between $feedback_edges $window_start $window_stop]
    set held_start [expr {[lindex $held 0] - $period / 2.0}]
    set held_stop [expr {min([lindex $held end] + $period / 2.0, [lindex $times end])}]
    set feedback [waves::column $table fb]
    set swing_low [waves::minimum $times $feedback $held_start $held_stop]
    set swing_high [waves::maximum $times $feedback $held_start $held_stop]

    # supply over whole reference periods after lock, else the last ones
    if {$locked_edge ne {}} {
        set periods [lrange [waves::after $clock_edges $locked_edge] 0 3]
    } else {
        set periods [lrange $clock_edges end-3 end]
    }
    if {[llength $periods] >= 2} {
        set supply [waves::mean $times [waves::column $table idd] [lindex $periods 0] [lindex $periods end]]
    } else {
        error "calibrate: less than one whole reference period to average the supply over"
    }

    # Skew at mid-code, on the first REF edge after release. The lines may
    # not switch yet on every cycle before release at the slow corner, while
    # after it the codes stay at 16 through the two synchronizing flops and
    # the two ignored decisions.
    set first_after [lindex [waves::after $reference_edges $release] 0]
    if {$first_after eq {}} {
        error "calibrate: no REF edge after reset release"
    }
    set uncalibrated [lindex [calibrate::skews [list $first_after] $feedback_edges] 0]

    # verdict
    set locked [expr {
        $locked_edge ne {} && !$flagged && !$detector_enabled
        && [llength $held] == $held_cycles && $residual <= $edge_limit_ps
        && $reference_count == $feedback_count
        && $swing_low < 0.1 * $vdd_drv && $swing_high > 0.9 * $vdd_drv
    }]

    return [dict create \
        locked $locked \
        residual_ps $residual \
        residual_sq_ps2 [expr {$residual * $residual}] \
        lock_cycles $lock_cycles \
        idd_locked_ua $supply \
        uncal_ps $uncalibrated \
        codes [expr {100 * $coarse + $fine}] \
        coarse_code $coarse \
        fine_code $fine \
        held_skews_ps $skews \
        reference_edges $reference_count \
        feedback_edges $feedback_count]
}
