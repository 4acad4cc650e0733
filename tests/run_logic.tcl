#!/usr/bin/env tclsh
# Icarus runner for the deskew_ctrl testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build logic]
set include [file join $root tests logic]
set sources [list \
  [file join $root rtl deskew_ctrl.sv] \
  [file join $root rtl updown_counter.sv] \
  [file join $root rtl ripple_prescaler.sv] \
  [file join $root rtl clock_gate.sv]]

set passed 0
set failed 0

proc result {name ok {reason ""}} {
  global passed failed
  if {$ok} {
    puts "PASS $name"
    incr passed
  } else {
    puts "FAIL $name: $reason"
    incr failed
  }
}

proc first_line {text} {
  set line [string trim [lindex [split [string trim $text] "\n"] 0]]
  if {$line eq ""} {
    return "no output"
  }
  return $line
}

# compile and run one bench
proc run_bench {bench} {
  global build include sources
  set stem [file rootname [file tail $bench]]
  set image [file join $build $stem.vvp]

  if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I $include \
                -o $image {*}$sources $bench 2>@1} output]} {
    result $stem 0 "compile failed: [first_line $output]"
    return
  }

  if {[catch {exec vvp -n $image +list 2>@1} output]} {
    result $stem 0 "case list failed: [first_line $output]"
    return
  }
  set cases [regexp -all -inline -line {^CASE (\S+)$} $output]
  if {[llength $cases] == 0} {
    result $stem 0 "no cases listed"
    return
  }

  foreach {line name} $cases {
    if {[catch {exec vvp -n $image +case=$name 2>@1} output]} {
      result $name 0 "simulator error: [first_line $output]"
      continue
    }
    set passes [regexp -all -line "^PASS $name\$" $output]
    if {[regexp -line "^FAIL $name: (.*)\$" $output -> reason]} {
      result $name 0 $reason
    } elseif {$passes == 1} {
      result $name 1
    } else {
      result $name 0 "no result line"
    }
  }
}

# runner self-check
# A bench whose expectation is wrong must come back as one failed case and a
# non-zero exit, or a broken runner could report every bench as passed.
proc check_runner {} {
  global root
  set bench [file join $root tests cases wrong_expectation_tb.sv]
  set status [catch {exec [info nameofexecutable] [info script] $bench 2>@1} output]
  set lines [lsearch -all -inline -not -exact [split [string trim $output] "\n"] \
               "child process exited abnormally"]
  set closing [lindex $lines end]
  if {!$status} {
    result runner_counts_failure 0 "runner exited 0 on a failing bench"
  } elseif {$closing ne "logic: 0 passed, 1 failed"} {
    result runner_counts_failure 0 "closing line was '$closing'"
  } elseif {[lsearch -regexp $lines {^FAIL late_tile_wrong_code: }] < 0} {
    result runner_counts_failure 0 "failing case not reported"
  } else {
    result runner_counts_failure 1
  }
}

file mkdir $build

if {$argc > 0} {
  foreach bench $argv {
    run_bench [file normalize $bench]
  }
} else {
  foreach bench [lsort [glob -nocomplain -directory $include *_tb.sv]] {
    run_bench $bench
  }
  if {$passed + $failed == 0} {
    result benches 0 "no testbench found in $include"
  }
  check_runner
}

puts "logic: $passed passed, $failed failed"
exit [expr {$failed > 0}]
