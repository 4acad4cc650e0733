# Planted-skew sweep of the model: reading its lines and judging each point

namespace eval sweep {
    variable from_ps -600
    variable to_ps 600
    variable step_ps 10
    variable residual_limit_ps 30.0
    variable edge_band_ps 1.0
}

# Lines "sweep PLANT LOCKED RANGE WATCHDOG COARSE FINE SKEW" of a model run
proc sweep::points {output} {
    set points {}
    foreach line [split $output "\n"] {
        if {![string match "sweep *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 7} {
            error "sweep: line '$line' does not hold seven fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "sweep: '$field' in line '$line' is not a number"
            }
        }
        lassign $fields plant locked range watchdog coarse fine skew
        lappend points [dict create plant $plant locked $locked range $range watchdog $watchdog \
            coarse $coarse fine $fine skew $skew]
    }
    if {[llength $points] == 0} {
        error "sweep: the model printed no sweep point"
    }
    return $points
}

# Planted skews that the tables can bring to the detector's decision point
# The tile edge at codes c, f is input + coarse(c) + fine(f) + driver and
# net, plus the plant, and the detector flips where it is offset_ps after
# REF. The latest tile that can lock needs the shortest path (0, 0), the
# earliest the longest (31, 31).
proc sweep::table_range {tables cnet_pf drop_v} {
    set far [sweep::driver_far $tables $cnet_pf $drop_v]
    set base [expr {[dict get $tables input_ps] + $far}]
    set shortest [expr {$base + [lindex [dict get $tables coarse_ps] 0] + [lindex [dict get $tables fine_ps] 0]}]
    set longest [expr {$base + [lindex [dict get $tables coarse_ps] 31] + [lindex [dict get $tables fine_ps] 31]}]
    set target [expr {[dict get $tables replica_ps] + [dict get $tables offset_ps]}]
    set shortest_any [sweep::extreme $tables $base min]
    set longest_any [sweep::extreme $tables $base max]
    return [dict create late_limit_ps [expr {$target - $shortest_any}] \
        early_limit_ps [expr {$target - $longest_any}] \
        earlier_ps [expr {[sweep::path $tables $base 16 16] - $shortest}] \
        later_ps [expr {$longest - [sweep::path $tables $base 16 16]}]]
}

proc sweep::path {tables base coarse fine} {
    return [expr {$base + [lindex [dict get $tables coarse_ps] $coarse] + [lindex [dict get $tables fine_ps] $fine]}]
}

# Shortest or longest tile path over every code pair
proc sweep::extreme {tables base which} {
    set coarse [dict get $tables coarse_ps]
    set fine [dict get $tables fine_ps]
    return [expr {$base + [tcl::mathfunc::$which {*}$coarse] + [tcl::mathfunc::$which {*}$fine]}]
}

proc sweep::driver_far {tables cnet_pf drop_v} {
    foreach row [dict get $tables driver] {
        lassign $row load drop near far
        if {abs($load - $cnet_pf) < 1e-9 && abs($drop - $drop_v) < 1e-9} {
            return $far
        }
    }
    error "sweep: no driver row at $cnet_pf pF and $drop_v V"
}

# Each point inside the range must lock within the residual limit, and
# each outside must end with the range flag. Within edge_band_ps of a limit
# either ending passes.
proc sweep::judge {points range offset_ps} {
    variable residual_limit_ps
    variable edge_band_ps
    set late_limit [dict get $range late_limit_ps]
    set early_limit [dict get $range early_limit_ps]
    set failures 0
    set notes {}
    foreach point $points {
        set plant [dict get $point plant]
        set locks [expr {[dict get $point locked] == 1 && [dict get $point range] == 0
            && [dict get $point watchdog] == 0 && abs([dict get $point skew]) <= $residual_limit_ps}]
        set flags [expr {[dict get $point range] == 1 && [dict get $point locked] == 0
            && [dict get $point watchdog] == 0}]
        if {$plant > $early_limit + $edge_band_ps && $plant < $late_limit - $edge_band_ps} {
            set expected lock
            set good $locks
        } elseif {$plant < $early_limit - $edge_band_ps || $plant > $late_limit + $edge_band_ps} {
            set expected "range flag"
            set good $flags
        } else {
            set expected "lock or range flag"
            set good [expr {$locks || $flags}]
        }
        if {!$good} {
            incr failures
            lappend notes [format "sweep miss: plant %+.0f ps expected %s, got locked %d range %d watchdog %d at %d, %d with skew %.1f ps" \
                $plant $expected [dict get $point locked] [dict get $point range] [dict get $point watchdog] \
                [dict get $point coarse] [dict get $point fine] [dict get $point skew]]
        }
    }
    return [dict create failures $failures notes $notes]
}

# 1 if the point at this plant locked within the residual limit, with no flag
proc sweep::locked_at {points plant} {
    variable residual_limit_ps
    foreach point $points {
        if {abs([dict get $point plant] - $plant) < 1e-6} {
            return [expr {[dict get $point locked] == 1 && [dict get $point range] == 0
                && [dict get $point watchdog] == 0 && abs([dict get $point skew]) <= $residual_limit_ps}]
        }
    }
    error "sweep: no point at $plant ps"
}
