# Small test harness: a test is a proc whose name starts with test_

namespace eval testing {
    variable passed 0
    variable failed 0
    variable failures {}
}

proc testing::expect_near {got want tolerance what} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$what: got $got, want $want within $tolerance"
    }
}

proc testing::expect_equal {got want what} {
    if {$got ne $want} {
        error "$what: got '$got', want '$want'"
    }
}

proc testing::expect_error {script pattern what} {
    if {![catch {uplevel 1 $script} message]} {
        error "$what: no error raised"
    }
    if {![string match $pattern $message]} {
        error "$what: error '$message' does not match '$pattern'"
    }
}

# Run every test_ proc defined in the given namespace, one line each
proc testing::run_namespace {namespace} {
    variable passed
    variable failed
    variable failures
    foreach test [lsort [info procs ::${namespace}::test_*]] {
        set name "[string trimleft $namespace :]::[namespace tail $test]"
        if {[catch {$test} message]} {
            incr failed
            lappend failures $name
            puts "FAIL $name: $message"
        } else {
            incr passed
            puts "PASS $name"
        }
    }
}
