package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases]

proc report {text} {
    makeFile $text flow_case.rpt
}

# FINAL REPORT

test flow-final-known {a routed run gives its worst slacks and counts} -body {
    set figures [flow_run::final_figures [file join $cases flow_final.rpt] {slow fast}]
    list [format %.4f [dict get $figures setup_slack_ns]] [format %.4f [dict get $figures hold_slack_ns]] \
        [dict get $figures antenna_nets] [dict get $figures unrouted_nets]
} -result {19.8937 0.1004 0 0}

test flow-final-slow-worse {the worse corner wins when it comes first} -body {
    set path [report "setup_slack slow 1.5\nhold_slack slow 0.02\nsetup_slack fast 4.0\nhold_slack fast 0.3\nantenna_nets 2\nunrouted_nets 1\n"]
    set figures [flow_run::final_figures $path {slow fast}]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures antenna_nets] [dict get $figures unrouted_nets]
} -result {1.5 0.02 2 1}

test flow-final-fast-worse {the worse corner wins when it comes last} -body {
    set path [report "setup_slack slow 4.0\nhold_slack slow 0.3\nsetup_slack fast -0.25\nhold_slack fast -0.01\nantenna_nets 0\nunrouted_nets 0\n"]
    set figures [flow_run::final_figures $path {slow fast}]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {-0.25 -0.01}

test flow-final-garbled {a slack that is not a number fails} -body {
    flow_run::final_figures [file join $cases flow_final_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {flow: cannot read 'hold_slack fast INF'*}

test flow-final-missing-corner {a corner without its hold slack fails} -body {
    set path [report "setup_slack slow 4.0\nhold_slack slow 0.3\nsetup_slack fast 5.0\nantenna_nets 0\nunrouted_nets 0\n"]
    flow_run::final_figures $path {slow fast}
} -returnCodes error -match glob -result {flow: no hold slack at fast*}

test flow-final-missing-antenna {a report without the antenna count fails} -body {
    set path [report "setup_slack slow 4.0\nhold_slack slow 0.3\nsetup_slack fast 5.0\nhold_slack fast 0.2\nunrouted_nets 0\n"]
    flow_run::final_figures $path {slow fast}
} -returnCodes error -match glob -result {flow: no antenna_nets*}

test flow-final-unknown-line {a line of another form fails} -body {
    set path [report "setup_slack slow 4.0\nhold_slack slow 0.3\nsetup_slack fast 5.0\nhold_slack fast 0.2\nantenna_nets 0\nunrouted_nets 0\n\[ERROR STA-0001\] x\n"]
    flow_run::final_figures $path {slow fast}
} -returnCodes error -match glob -result {flow: cannot read*}

test flow-final-empty {an empty report fails} -body {
    flow_run::final_figures [report ""] {slow fast}
} -returnCodes error -match glob -result {flow: no setup slack at slow*}

test flow-final-absent {a missing report fails} -body {
    flow_run::final_figures [file join $cases flow_absent.rpt] {slow fast}
} -returnCodes error -match glob -result {flow: no report*}

# DETAILED ROUTING

test flow-route-known {the last iteration's count stands} -body {
    flow_run::route_drc_errors [file join $cases flow_route.log]
} -result 0

test flow-route-left {violations left when routing completes are counted} -body {
    flow_run::route_drc_errors [report "\[INFO DRT-0199\]   Number of violations = 105.\n\[INFO DRT-0199\]   Number of violations = 3.\n\[INFO DRT-0198\] Complete detail routing.\n"]
} -result 3

test flow-route-unfinished {routing that never completed fails} -body {
    flow_run::route_drc_errors [file join $cases flow_route_unfinished.log]
} -returnCodes error -match glob -result {flow: detailed routing did not complete*}

test flow-route-no-count {a log without a violation count fails} -body {
    flow_run::route_drc_errors [report "\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {flow: no violation count*}

test flow-route-garbled {a count that is not a number fails} -body {
    flow_run::route_drc_errors [report "\[INFO DRT-0199\]   Number of violations = many.\n\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {flow: cannot read the violation count*}

cleanupTests
