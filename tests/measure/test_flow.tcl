# Slack and routing figures of the stock flow

set here [file dirname [info script]]
source [file join $here .. .. flow lib reports.tcl]

namespace eval flow_tests {
    variable cases [file normalize [file join [file dirname [info script]] .. cases]]
}

proc flow_tests::case {name} {
    variable cases
    return [flow_reports::read_file [file join $cases $name]]
}

proc flow_tests::test_known_answer {} {
    set slacks [flow_reports::corner_slacks [case flow_corner_slack.rpt]]
    testing::expect_near [flow_reports::worst_slack $slacks setup {slow fast}] 0.0609 1e-9 "worst setup"
    testing::expect_near [flow_reports::worst_slack $slacks hold {slow fast}] 0.1685 1e-9 "worst hold"
    testing::expect_equal [flow_reports::route_violations [case flow_route.json]] 3 "route violations"
}

# The worst is found whichever corner comes first, and a negative slack wins
proc flow_tests::test_worst_in_both_orders {} {
    set lines {{slow setup -0.25} {fast setup 0.40} {slow hold 0.30} {fast hold 0.12}}
    foreach order [list $lines [lreverse $lines]] {
        set slacks [flow_reports::corner_slacks [join $order \n]]
        foreach corners {{slow fast} {fast slow}} {
            testing::expect_near [flow_reports::worst_slack $slacks setup $corners] -0.25 1e-9 "setup over $corners"
            testing::expect_near [flow_reports::worst_slack $slacks hold $corners] 0.12 1e-9 "hold over $corners"
        }
    }
}

proc flow_tests::test_missing_report_fails {} {
    testing::expect_error {case no_such_report.rpt} "missing report*" "missing report"
}

proc flow_tests::test_missing_corner_fails {} {
    set slacks [flow_reports::corner_slacks "slow setup 0.5\nslow hold 0.2\nfast setup 1.0"]
    testing::expect_error {flow_reports::worst_slack $slacks hold {slow fast}} "*corner fast*" "missing corner"
    testing::expect_error {flow_reports::worst_slack $slacks setup {}} "*no corner*" "no corner"
    testing::expect_error {flow_reports::corner_slacks "\n"} "*no slack*" "empty report"
}

proc flow_tests::test_garbled_slack_fails {} {
    testing::expect_error {flow_reports::corner_slacks [case flow_corner_slack_garbled.rpt]} \
        "*unreadable line*" "short line"
    foreach value {nan Inf abc 1e30 -1e30} {
        testing::expect_error {flow_reports::corner_slacks "slow setup $value"} "*not a slack*" "slack $value"
    }
    testing::expect_error {flow_reports::corner_slacks "slow setup 0.1\nslow setup 0.2"} "*twice*" "repeated line"
}

proc flow_tests::test_garbled_route_metrics_fail {} {
    testing::expect_error {flow_reports::route_violations [case flow_route_truncated.json]} \
        "*not a JSON object*" "truncated metrics"
    testing::expect_error {flow_reports::route_violations {{"detailedroute__route__wirelength": 2931}}} \
        "*no detailedroute__route__drc_errors*" "missing count"
    foreach value {-1 2.5 {"many"}} {
        testing::expect_error {flow_reports::route_violations "{\"detailedroute__route__drc_errors\": $value}"} \
            "*drc_errors is*" "count $value"
    }
}

testing::run_namespace flow_tests
