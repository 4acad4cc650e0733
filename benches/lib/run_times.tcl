# Run time of every ngspice run below a sign-off folder, summed by bench

namespace eval run_times {}

# Folders below root that hold a deck (run.sp)
proc run_times::decks {root} {
    set result {}
    foreach entry [glob -nocomplain -directory $root *] {
        if {[file isdirectory $entry] && [file type $entry] ne "link"} {
            lappend result {*}[run_times::decks $entry]
        } elseif {[file tail $entry] eq "run.sp"} {
            lappend result [file dirname $entry]
        }
    }
    return $result
}

# CONFIG/BENCH for a run folder: the folder after "spec", and the path above
# it, so that a fault's reruns stay apart from the sign-off's own
proc run_times::bench_of {root folder} {
    set parts [file split [string range $folder [string length $root] end]]
    set parts [lmap part $parts {expr {$part in {/ \\} ? [continue] : $part}}]
    set index [lsearch -exact $parts spec]
    if {$index < 0 || $index + 1 >= [llength $parts]} {
        error "run_times: $folder is not below a spec folder"
    }
    return [join [concat [lrange $parts 0 [expr {$index - 1}]] [lindex $parts [expr {$index + 1}]]] /]
}

# Seconds from the deck being written to the log's last line
proc run_times::seconds {folder} {
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "run_times: $folder has a deck but no log"
    }
    set seconds [expr {[file mtime $log] - [file mtime [file join $folder run.sp]]}]
    if {$seconds < 0} {
        error "run_times: the log in $folder is older than its deck"
    }
    return $seconds
}

# dict of bench to {runs seconds}
proc run_times::table {root} {
    set root [file normalize $root]
    if {![file isdirectory $root]} {
        error "run_times: no folder $root"
    }
    set folders [run_times::decks $root]
    if {[llength $folders] == 0} {
        error "run_times: no run below $root"
    }
    set result [dict create]
    foreach folder $folders {
        set bench [run_times::bench_of $root $folder]
        lassign [expr {[dict exists $result $bench] ? [dict get $result $bench] : {0 0}}] runs seconds
        dict set result $bench [list [incr runs] [expr {$seconds + [run_times::seconds $folder]}]]
    }
    return $result
}

proc run_times::report {table} {
    set lines [list [format "%-36s %5s %8s" bench runs minutes]]
    set total 0
    foreach bench [lsort [dict keys $table]] {
        lassign [dict get $table $bench] runs seconds
        lappend lines [format "%-36s %5d %8.1f" $bench $runs [expr {$seconds / 60.0}]]
        incr total $seconds
    }
    lappend lines [format "%-36s %5s %8.1f" total "" [expr {$total / 60.0}]]
    return [join $lines "\n"]
}
