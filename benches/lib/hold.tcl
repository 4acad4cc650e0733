# Figures of the hold bench, from its waveform table and final values

source [file join [file dirname [info script]] relock.tcl]

namespace eval hold {
    variable held_cycles 4
    variable drooped_cycles 10
    variable biased_cycles 10
    variable settled_cycles 4
}

# CLK_FB is judged at half of the tile supply at each instant, because the
# supply moves during the run
proc hold::feedback_edges {table} {
    set times [waves::column $table time]
    set relative [lmap fb [waves::column $table fb] supply [waves::column $table vdd_drv] {
        expr {$fb - $supply / 2.0}
    }]
    return [waves::crossings $times $relative 0.0 rise]
}

proc hold::mean {values} {
    if {[llength $values] == 0} {
        error "hold: no skew to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc hold::largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Skews of the REF edges in a window, each against its nearest CLK_FB edge
proc hold::window {reference_edges feedback_edges start stop count} {
    set edges [relock::between $reference_edges $start $stop]
    if {[llength $edges] != $count} {
        error "hold: [llength $edges] REF edges between [format %.4g $start] and [format %.4g $stop] s, expected $count"
    }
    return [calibrate::skews $edges $feedback_edges]
}

proc hold::figures {table finals} {
    variable held_cycles
    variable drooped_cycles
    variable biased_cycles
    variable settled_cycles

    lassign [relock::supplies $finals hold] vdd vdd_drv
    set times [waves::column $table time]
    set data_end [lindex $times end]
    set half [expr {$vdd / 2.0}]

    # edges
    lassign [waves::clock_edges $table $half hold] clock_edges period
    set reference_edges [waves::crossings $times [waves::column $table ref] $half rise]
    set feedback_edges [hold::feedback_edges $table]
    set release [lindex [waves::crossings $times [waves::column $table rst_n] $half rise] 0]
    if {$release eq {}} {
        error "hold: reset is never released"
    }

    set flagged [expr {[waves::final_value $finals range_flag] > $half || [waves::final_value $finals watchdog_flag] > $half}]
    set locked_at [waves::final_value $finals locked_at]
    if {$locked_at <= 0 || $flagged} {
        return [dict create locked 0]
    }
    set droop_start [waves::final_value $finals droop_start]
    set droop_end [waves::final_value $finals droop_end]
    set step_at [waves::final_value $finals step_at]
    set percent [waves::final_value $finals bias_step_percent]
    if {!($locked_at < $droop_start && $droop_start < $droop_end && $droop_end < $step_at && $step_at < $data_end)} {
        error "hold: lock, droop and bias step are out of order"
    }
    if {$percent <= 0} {
        error "hold: bias step of $percent %"
    }

    # the three windows
    set held [hold::window $reference_edges $feedback_edges $locked_at $droop_start $held_cycles]
    set drooped [hold::window $reference_edges $feedback_edges $droop_end $step_at $drooped_cycles]
    set biased_end [expr {$step_at + $biased_cycles * $period}]
    if {$biased_end + $period / 2.0 > $data_end} {
        error "hold: the run ends [format %.4g $data_end] s, inside the cycles after the bias step"
    }
    set biased [hold::window $reference_edges $feedback_edges $step_at $biased_end $biased_cycles]
    set skew_held [hold::mean $held]
    set skew_drooped [hold::mean [lrange $drooped end-[expr {$settled_cycles - 1}] end]]
    set skew_biased [hold::mean [lrange $biased end-[expr {$settled_cycles - 1}] end]]

    # droop as applied, from the tile supply itself
    set supply [waves::column $table vdd_drv]
    set droop_mv [expr {1000.0 * ([relock::value_at $times $supply $droop_start] - [relock::value_at $times $supply $step_at])}]
    if {$droop_mv <= 0} {
        error "hold: the tile supply did not drop ($droop_mv mV)"
    }

    # every CLK_FB edge from lock to the end
    set counted [relock::between $reference_edges $locked_at [expr {$data_end - $period / 2.0}]]
    set pulses [relock::pulses $times [waves::column $table fb] $vdd_drv]
    set count [relock::count_edges $counted $pulses $period $data_end]

    set detector_left_on [expr {[waves::final_value $finals bpd_en] > $half}]
    return [dict create \
        locked [expr {!$detector_left_on}] \
        lock_cycles [calibrate::count_between $clock_edges $release $locked_at] \
        residual_ps [hold::largest $held] \
        residual_drooped_ps [hold::largest $drooped] \
        residual_biased_ps [hold::largest $biased] \
        skew_held_ps $skew_held \
        skew_drooped_ps $skew_drooped \
        skew_biased_ps $skew_biased \
        droop_mv $droop_mv \
        droop_ps_per_mv [expr {($skew_drooped - $skew_held) / $droop_mv}] \
        bias_ps_per_percent [expr {($skew_biased - $skew_drooped) / $percent}] \
        edges_counted [llength $counted] \
        missing_edges [dict get $count missing] \
        extra_edges [dict get $count extra] \
        runt_edges [dict get $count runts] \
        hold_edge_errors [expr {[dict get $count missing] + [dict get $count extra] + [dict get $count runts]}]]
}
