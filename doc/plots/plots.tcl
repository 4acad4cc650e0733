#!/usr/bin/env tclsh
# Data files of one datasheet curve, from the runs of make plots

source [file join [file dirname [info script]] curves.tcl]

set corners {tt ss_cold ff_hot}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_folder {runs bench corner} {
    set folder [file join $runs $bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# delay in ns against code, one column a corner
proc code_table {runs bench extract axis corners} {
    set delays [dict create]
    foreach corner $corners {
        dict set delays $corner [curves::$extract [run_folder $runs $bench $corner]]
    }
    set lines [list "# code [join $corners { }] (ns)"]
    for {set code 0} {$code <= 31} {incr code} {
        set row [list $code]
        set pair [expr {$axis eq "coarse" ? [list $code 16] : [list 16 $code]}]
        foreach corner $corners {
            lappend row [format %.5f [expr {[paths::delay [dict get $delays $corner] {*}$pair] / 1000.0}]]
        }
        lappend lines [join $row " "]
    }
    return [list [join $lines "\n"]\n $delays]
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: plots.tcl coarse|fine|calibration|mismatch RUNS DATA ?SAMPLES?"
    exit 2
}
lassign $argv plot runs data samples
file mkdir $data

if {[catch {
    switch -- $plot {
        coarse {
            lassign [code_table $runs range range_delays coarse $corners] text delays
            write_file [file join $data coarse_delay.dat] $text
            foreach corner $corners {
                set corner_delays [dict get $delays $corner]
                set figures [paths::range_figures $corner_delays]
                puts [format "coarse %s: %.1f ps at code 0, %.1f ps at 16, %.1f ps at 31, span %.1f ps, largest step %.1f ps" \
                    $corner [paths::delay $corner_delays 0 16] [paths::delay $corner_delays 16 16] \
                    [paths::delay $corner_delays 31 16] \
                    [expr {[paths::delay $corner_delays 31 16] - [paths::delay $corner_delays 0 16]}] \
                    [dict get $figures largest_coarse_step_ps]]
            }
        }
        fine {
            lassign [code_table $runs fine fine_delays fine $corners] text delays
            write_file [file join $data fine_delay.dat] $text
            foreach corner $corners {
                set figures [paths::fine_figures [dict get $delays $corner]]
                puts [format "fine %s: %.1f ps at code 0, range %.1f ps, steps %.2f to %.2f ps" \
                    $corner [paths::delay [dict get $delays $corner] 16 0] [dict get $figures range_ps] \
                    [dict get $figures min_step_ps] [dict get $figures max_step_ps]]
            }
        }
        calibration {
            set result [curves::calibrate_skews [run_folder $runs calibrate tt]]
            set figures [dict get $result figures]
            set lines [list "# cycle skew_ps"]
            foreach row [dict get $result skews] {
                lappend lines [format "%d %.3f" {*}$row]
            }
            write_file [file join $data calibration_skew.dat] [join $lines "\n"]\n
            write_file [file join $data calibration_skew.vars] [format \
                "lock_cycles = %d\nresidual = %.1f\nlocked = %d\n" \
                [dict get $figures lock_cycles] [dict get $figures residual_ps] [dict get $figures locked]]
            puts [format "calibration tt: %.1f ps before release, locked %d after %d cycles at coarse %d fine %d, residual %.1f ps, %d REF cycles" \
                [lindex [dict get $result skews] 0 1] [dict get $figures locked] [dict get $figures lock_cycles] \
                [dict get $figures coarse_code] [dict get $figures fine_code] [dict get $figures residual_ps] \
                [llength [dict get $result skews]]]
        }
        mismatch {
            if {![string is integer -strict $samples] || $samples < 2} {
                error "give the number of samples"
            }
            set values [curves::sample_values [file join $runs paths spec paths] tt $samples path_skew_ps]
            lassign [curves::mean_sigma $values] mean sigma
            set lines [list "# bin_centre_ps count"]
            foreach row [curves::histogram $values 20] {
                lappend lines [join $row " "]
            }
            write_file [file join $data path_mismatch.dat] [join $lines "\n"]\n
            write_file [file join $data path_mismatch.vars] [format \
                "samples = %d\nmean = %.4f\nsigma = %.4f\nlowest = %.4f\nhighest = %.4f\n" \
                [llength $values] $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            puts [format "mismatch tt: %d samples, mean %.1f ps, sigma %.1f ps, %.1f to %.1f ps, 3 sigma about the mean %.1f to %.1f ps" \
                [llength $values] $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] \
                [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        }
        default {
            error "unknown plot $plot"
        }
    }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
