# Figures of the routed controller, read from the stock flow's reports

package require json

namespace eval flow_reports {}

proc flow_reports::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A slack the timer gives as about 1e30 means no constrained path, which is
# no figure at all
proc flow_reports::slack_value {text what} {
    if {![string is double -strict $text]
            || [catch {expr {abs($text) < 1e29}} bounded] || !$bounded} {
        error "$what: '$text' is not a slack"
    }
    return [expr {double($text)}]
}

# Lines of 'CORNER setup|hold SLACK' into a dict keyed by corner and check
proc flow_reports::corner_slacks {text} {
    set slacks [dict create]
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3 || [lindex $line 1] ni {setup hold}} {
            error "corner slack: unreadable line '$line'"
        }
        lassign $line corner check value
        if {[dict exists $slacks $corner $check]} {
            error "corner slack: $corner $check given twice"
        }
        dict set slacks $corner $check [slack_value $value "$corner $check"]
    }
    if {![dict size $slacks]} {
        error "corner slack: no slack in the report"
    }
    return $slacks
}

# Worst slack of one check over the given corners, each of which must be there
proc flow_reports::worst_slack {slacks check corners} {
    if {![llength $corners]} {
        error "worst $check slack: no corner named"
    }
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "worst $check slack: no figure for corner $corner"
        }
        set value [dict get $slacks $corner $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Violations left after the last pass of the detailed router
proc flow_reports::route_violations {text} {
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "route metrics: not a JSON object"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "route metrics: no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "route metrics: $key is '$count'"
    }
    return $count
}
