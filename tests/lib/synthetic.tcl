# Synthetic clock waveforms with known edge times, for the measurement tests

namespace eval synthetic {
    variable ramp 100e-12
}

# Value at time of a signal that rises through mid-swing at each of rises and
# falls through it at the matching falls, with linear edges of the given ramp
proc synthetic::level {time rises falls high} {
    variable ramp
    set value 0.0
    foreach rise $rises fall $falls {
        set up [expr {min(1.0, max(0.0, ($time - $rise) / $ramp + 0.5))}]
        set down [expr {min(1.0, max(0.0, ($time - $fall) / $ramp + 0.5))}]
        set value [expr {$value + $up - $down}]
    }
    return [expr {$high * $value}]
}

# Script for synthetic::table that draws such a signal
proc synthetic::pulse_script {rises falls high} {
    return [format {synthetic::level $t {%s} {%s} %s} $rises $falls $high]
}

# Corners of such a signal's edges, where a sampled copy must have points
proc synthetic::corners {edges} {
    variable ramp
    set result {}
    foreach edge $edges {
        lappend result [expr {$edge - $ramp / 2.0}] [expr {$edge + $ramp / 2.0}]
    }
    return $result
}

# A table in the form waves::read returns, sampled at the given times.
# signals is a dict of column name to a script that maps the time variable t
# to a value.
proc synthetic::table {times signals} {
    set table [dict create time $times]
    dict for {name script} $signals {
        set lambda [list t $script]
        dict set table $name [lmap t $times {apply $lambda $t}]
    }
    return $table
}

# A clock with the given period, first rising at offset, high half the period
proc synthetic::clock_edges {offset period count} {
    set rises {}
    set falls {}
    for {set index 0} {$index < $count} {incr index} {
        lappend rises [expr {$offset + $index * $period}]
        lappend falls [expr {$offset + ($index + 0.5) * $period}]
    }
    return [list $rises $falls]
}
