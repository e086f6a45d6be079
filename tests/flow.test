# -----------------------------------------------------------------------------
# flow.test  Tests of the flow bench's report parsing
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow flow_bench.tcl]

set final_json {{
	"finish__timing__setup__tns": 0,
	"finish__timing__setup__ws": 0.65675,
	"finish__timing__hold__ws": -0.0213,
	"detailedroute__route__drc_errors__iter:0": 11,
	"detailedroute__route__drc_errors": 3
}}

set timing_log {
Found 0 unannotated drivers.
flow_bench check_setup 1
worst slack max 0.6567
worst slack min -0.0125
flow_bench unrouted 0
}

set drc_report "violation type: Short
\tsrcs: net:net4 net:_0_
\tbbox = (31.9000, 30.5000) - (31.9150, 30.7000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:sel_late net:net8
\tbbox = (31.1200, 22.8350) - (31.3650, 23.0650) on Layer met1
violation type: Metal Spacing
\tsrcs: net:pd net:pd_b
\tbbox = (12.4400, 40.1200) - (12.5800, 40.2600) on Layer met2
"

# flow metrics
test flow-metric-known {a metric reads its own value} -body {
    list [flow::metric $final_json finish__timing__setup__ws] \
        [flow::metric $final_json finish__timing__hold__ws]
} -result {0.65675 -0.0213}

test flow-metric-prefix {a key is not matched by a longer key that starts with it} -body {
    flow::metric $final_json detailedroute__route__drc_errors
} -result 3

test flow-metric-missing {a missing metric fails} -body {
    flow::metric $final_json finish__timing__hold__tns
} -returnCodes error -match glob -result {*missing}

test flow-metric-garbled {a metric that is not a number fails} -body {
    flow::metric {{"finish__timing__setup__ws": "N/A"}} finish__timing__setup__ws
} -returnCodes error -match glob -result {*not a number*}

test flow-metric-infinite {a slack of 1e30 means no path and fails} -body {
    flow::metric {{"finish__timing__setup__ws": 1e+30}} finish__timing__setup__ws
} -returnCodes error -match glob -result {*no path was timed}

test flow-metric-twice {a metric given twice fails} -body {
    flow::metric {{"a": 1, "a": 2}} a
} -returnCodes error -match glob -result {*more than once}

# timing log
test flow-slack-checks {setup and hold slack are not swapped} -body {
    list [flow::worst_slack $timing_log max] [flow::worst_slack $timing_log min]
} -result {0.6567 -0.0125}

test flow-slack-missing {a log without a hold line fails} -body {
    flow::worst_slack "worst slack max 0.6567\n" min
} -returnCodes error -match glob -result {*worst slack min*}

test flow-slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack "worst slack max 0.65ns\n" max
} -returnCodes error -match glob -result {*not a number*}

test flow-session-value {a session line gives its value} -body {
    list [flow::session_value $timing_log unrouted] [flow::session_value $timing_log check_setup]
} -result {0 1}

test flow-session-missing {a missing session line fails} -body {
    flow::session_value "worst slack max 1.0\n" unrouted
} -returnCodes error -match glob -result {*unrouted*}

# router report
test flow-drc-count {each listed violation counts once} -body {
    flow::drc_count $drc_report
} -result 3

test flow-drc-empty {an empty report has no violation} -body {
    flow::drc_count ""
} -result 0

test flow-drc-garbled {an unknown line in the report fails} -body {
    flow::drc_count "violation type: Short\nsrcs: net:a net:b\n"
} -returnCodes error -match glob -result {*unexpected line*}

# worst of several
test flow-worst-orders {the smallest slack wins in either order} -body {
    list [flow::worst {0.30 -0.02 0.65}] [flow::worst {-0.02 0.65 0.30}] [flow::worst {0.65 0.30 -0.02}]
} -result {-0.02 -0.02 -0.02}

test flow-worst-empty {no value fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {no value*}

# folders
test flow-inside {a folder with a common prefix is not inside} -body {
    list [flow::inside /work/main/build/flow /work/main/build] \
        [flow::inside /work/main/build /work/main/build] \
        [flow::inside /work/main/builder /work/main/build]
} -result {1 1 0}

cleanupTests
