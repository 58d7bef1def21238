package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches seq_flow.tcl]

proc case {name} {
    global cases
    file join $cases $name
}

proc results {route report finish} {
    read_results [case $route] [case $report] [case $finish] {slow fast}
}

test seq_flow-1.1 {violations and slacks read back exactly, negative hold kept} -body {
    results seq_flow_route.json seq_flow_report.json seq_flow_finish.rpt
} -result {route_violations 3 setup_slack_ns 1.25 hold_slack_ns -0.0625}

test seq_flow-1.2 {the final count is read, not a count of an earlier iteration} -body {
    json_value [case seq_flow_route.json] detailedroute__route__drc_errors {^[0-9]+$}
} -result 3

test seq_flow-1.3 {a repeated key with equal values is read} -body {
    json_value [case seq_flow_route.json] detailedroute__antenna__violating__nets {^[0-9]+$}
} -result 0

test seq_flow-2.1 {a missing hold key fails} -body {
    results seq_flow_route.json seq_flow_report_nohold.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {no finish__timing__hold__ws in *}

test seq_flow-2.2 {a missing route log fails} -body {
    results seq_flow_route_none.json seq_flow_report.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {no report *seq_flow_route_none.json}

test seq_flow-2.3 {a missing finish report fails} -body {
    results seq_flow_route.json seq_flow_report.json seq_flow_finish_none.rpt
} -returnCodes error -match glob -result {no report *seq_flow_finish_none.rpt}

test seq_flow-2.4 {a garbled slack fails} -body {
    results seq_flow_route.json seq_flow_report_garbled.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {finish__timing__setup__ws in * is not a number: 1.2.5}

test seq_flow-2.5 {a violation count given as a string fails} -body {
    results seq_flow_route_garbled.json seq_flow_report.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {detailedroute__route__drc_errors in * is not a number: "3"}

test seq_flow-2.6 {a slack with no timed path fails} -body {
    results seq_flow_route.json seq_flow_report_untimed.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {finish__timing__hold__ws in * is 1e+30, so no path was timed}

test seq_flow-2.7 {a key given two values fails} -body {
    results seq_flow_route.json seq_flow_report_twice.json seq_flow_finish.rpt
} -returnCodes error -match glob -result {finish__timing__hold__ws in * is given as both 0.0625 and 0.5}

test seq_flow-2.8 {a report that timed the slow corner alone fails} -body {
    results seq_flow_route.json seq_flow_report.json seq_flow_finish_slow.rpt
} -returnCodes error -match glob -result {corner fast is not timed in *}

test seq_flow-3.1 {a flow that cannot start exits non-zero and prints no figure} -body {
    set work [file join $root build tests seq_flow]
    file delete -force $work
    file mkdir $work
    set status [catch {
        exec env FLOW_HOME=[file join $work noflow] SIGNOFF_DIR=$work \
            [info nameofexecutable] [file join $root benches seq_flow.tcl] 2>/dev/null
    } output]
    list $status [regexp {=} $output]
} -result {1 0}

cleanupTests
