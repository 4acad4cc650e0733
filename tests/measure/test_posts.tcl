# The post scripts refuse a missing or garbled run folder

namespace eval posts_tests {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable scripts {calibrate_post.tcl range_post.tcl fine_post.tcl reset_after_lock_post.tcl hold_post.tcl track_post.tcl}
}

proc posts_tests::run {script folder} {
    variable root
    return [catch {exec tclsh [file join $root benches $script] $folder 2>@1} output]
}

proc posts_tests::test_missing_folder_fails {} {
    variable scripts
    foreach script $scripts {
        if {![run $script /nonexistent/run]} {
            error "$script passed on a missing run folder"
        }
    }
}

proc posts_tests::test_garbled_folder_fails {} {
    variable root
    set folder [file join $root tests cases garbled_run]
    variable scripts
    foreach script $scripts {
        if {![run $script $folder]} {
            error "$script passed on a garbled run folder"
        }
    }
}

proc posts_tests::test_short_waveform_fails {} {
    variable root
    set folder [file join $root tests cases short_run]
    variable scripts
    foreach script $scripts {
        set status [catch {exec tclsh [file join $root benches $script] $folder 2>@1} output]
        if {!$status} {
            error "$script passed on a waveform cut short"
        }
        if {![string match "*ends at 2.00000000e-09 s, the run at*" $output]} {
            error "$script failed on a waveform cut short without saying so: $output"
        }
    }
}

testing::run_namespace posts_tests
