# Data of the datasheet's curves, from the run folders of signoff sim

source [file join [file dirname [info script]] .. .. benches lib paths.tcl]
source [file join [file dirname [info script]] .. .. benches lib calibrate.tcl]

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

# Figure printed as "NAME = NUMBER" in one run's log, as a deck's echo
# writes it. A figure printed twice or not at all is an error.
proc curves::read_printed {path name} {
    if {![file readable $path]} {
        error "curves: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            if {![waves::is_number $value]} {
                error "curves: $path: $name is '$value', not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "curves: $path prints $name [llength $found] times, expected once"
    }
    return [lindex $found 0]
}

# One printed figure from every sample folder CORNER_sample_1 to _COUNT of a
# bench's runs
proc curves::sample_values {folder corner count name} {
    set result {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend result [curves::read_printed [file join $folder ${corner}_sample_$sample run.log] $name]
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
