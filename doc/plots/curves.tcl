# Data of the datasheet's curves, from the run folders of signoff sim

source [file join [file dirname [info script]] .. .. benches lib paths.tcl]
source [file join [file dirname [info script]] .. .. benches lib calibrate.tcl]

package require csv

namespace eval curves {}

# Per-code delays of one range or fine run folder, as paths::delays returns them
proc curves::range_delays {folder} {
    return [curves::code_delays $folder range_sequence fb]
}

proc curves::fine_delays {folder} {
    return [curves::code_delays $folder fine_sequence fine_out]
}

proc curves::code_delays {folder sequence output} {
    set table [waves::read [file join $folder waves.txt]]
    set finals [waves::read_final [file join $folder final.txt]]
    set half [expr {[waves::final_value $finals vdd] / 2.0}]
    set times [waves::column $table time]
    set input_edges [waves::crossings $times [waves::column $table clk_in] $half rise]
    set output_edges [waves::crossings $times [waves::column $table $output] $half rise]
    return [paths::delays [codes::$sequence] $input_edges $output_edges]
}

# Skew of CLK_FB against REF on every REF edge from the last one before
# reset release to the end of the run, as a list of {cycle skew_ps}. Cycle 0
# is the edge before release and cycle n the n-th edge after it.
#
# A CLK_FB edge is paired with a REF edge only within a quarter period. The
# loop never moves CLK_FB that far, so a wider gap means a lost edge, and
# pairing it with the next cycle's edge would draw a skew of a whole period.
proc curves::cycle_skews {reference_edges feedback_edges release period} {
    if {$period <= 0} {
        error "curves: the period must be positive"
    }
    set before {}
    set after {}
    foreach edge $reference_edges {
        if {$edge < $release} {
            set before $edge
        } else {
            lappend after $edge
        }
    }
    if {$before eq {}} {
        error "curves: no REF edge before reset release"
    }
    if {[llength $after] == 0} {
        error "curves: no REF edge after reset release"
    }

    set result {}
    set cycle 0
    foreach edge [list $before {*}$after] {
        set partner [waves::nearest $feedback_edges $edge]
        if {$partner eq {} || abs($partner - $edge) > $period / 4.0} {
            error "curves: no CLK_FB edge within a quarter period of REF at $edge"
        }
        lappend result [list $cycle [expr {($partner - $edge) * 1e12}]]
        incr cycle
    }
    return $result
}

# Cycle skews and the lock cycle of one calibrate run folder
proc curves::calibrate_skews {folder} {
    set table [waves::read [file join $folder waves.txt]]
    set finals [waves::read_final [file join $folder final.txt]]
    set vdd [waves::final_value $finals vdd]
    set vdd_drv [waves::final_value $finals vdd_drv]
    set times [waves::column $table time]

    set release [lindex [waves::crossings $times [waves::column $table rst_n] [expr {$vdd / 2.0}] rise] 0]
    if {$release eq {}} {
        error "curves: reset is never released"
    }
    set reference_edges [waves::crossings $times [waves::column $table ref] [expr {$vdd / 2.0}] rise]
    set feedback_edges [waves::crossings $times [waves::column $table fb] [expr {$vdd_drv / 2.0}] rise]
    set skews [curves::cycle_skews $reference_edges $feedback_edges $release $codes::period]
    set figures [calibrate::figures $table $finals]
    return [dict create skews $skews figures $figures]
}

# Values of one row over its runs, in the order of a values.csv written by
# signoff sim. Rows of other names are skipped.
proc curves::read_values {path row} {
    if {![file readable $path]} {
        error "curves: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "curves: $path holds no values"
    }

    set header [csv::split [lindex $lines 0]]
    foreach column {row value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "curves: $path has no column $column"
        }
    }

    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "curves: $path line $number has [llength $fields] fields, expected [llength $header]"
        }
        if {[lindex $fields $index(row)] ne $row} {
            continue
        }
        set value [lindex $fields $index(value)]
        if {![waves::is_number $value]} {
            error "curves: $path line $number: '$value' is not a number"
        }
        lappend result $value
    }
    if {[llength $result] == 0} {
        error "curves: $path has no value of row $row"
    }
    return $result
}

# Mean and sample standard deviation (n - 1)
proc curves::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "curves: need two values for a sigma, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Counts in bins of the given width, aligned to multiples of it. Returns
# {centre count} for every bin from the lowest to the highest value, empty
# ones included, so the bars line up.
proc curves::histogram {values width} {
    if {$width <= 0} {
        error "curves: the bin width must be positive"
    }
    if {[llength $values] == 0} {
        error "curves: no values to count"
    }
    set counts [dict create]
    foreach value $values {
        if {![waves::is_number $value]} {
            error "curves: '$value' is not a number"
        }
        dict incr counts [expr {int(floor($value / double($width)))}]
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [list [expr {($bin + 0.5) * $width}] $count]
    }
    return $result
}
