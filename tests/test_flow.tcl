# ==========================================================================
# test_flow.tcl            tests of the flow bench's report reading
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts flow_report.tcl]
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_flow_[pid]]

# --------------------------------------------------------------------------
# Routing violations
# --------------------------------------------------------------------------
test route-known {DRC errors and antenna nets add up} -body {
    flow_report::route_violations [file join $cases flow_route_metrics.json]
} -result 5

test route-no-antenna {a missing antenna count fails} -body {
    flow_report::route_violations [file join $cases flow_route_no_antenna.json]
} -returnCodes error -match glob -result {*no detailedroute__antenna__violating__nets}

test route-garbled {cut-off JSON fails} -body {
    flow_report::route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*not a JSON object}

test route-not-count {a fractional count fails} -body {
    flow_report::route_violations [file join $cases flow_route_not_count.json]
} -returnCodes error -match glob -result {*not a count}

test route-missing {a missing file fails} -body {
    flow_report::route_violations [file join $cases no_such_route.json]
} -returnCodes error -match glob -result {route metrics not found*}

# --------------------------------------------------------------------------
# Worst slack
# --------------------------------------------------------------------------
test slack-known {setup and hold from a known report} -body {
    flow_report::worst_slacks [file join $cases flow_timing_known.rpt]
} -result {setup 96.6925 hold 0.6438}

test slack-reversed {the same paths with the worst of each listed last} -body {
    flow_report::worst_slacks [file join $cases flow_timing_reversed.rpt]
} -result {setup 96.6925 hold 0.6438}

test slack-violated {a negative hold slack keeps its sign} -body {
    dict get [flow_report::worst_slacks [file join $cases flow_timing_violated.rpt]] hold
} -result -0.0512

test slack-disagrees {a worst line that no listed path shows fails} -body {
    flow_report::worst_slacks [file join $cases flow_timing_disagrees.rpt]
} -returnCodes error -match glob -result {*worst max path 96.69 against worst slack 9998.7100}

test slack-no-hold {a report without hold paths fails} -body {
    flow_report::worst_slacks [file join $cases flow_timing_no_hold.rpt]
} -returnCodes error -match glob -result {*no min paths or no worst min slack}

test slack-garbled {an unreadable worst slack fails} -body {
    flow_report::worst_slacks [file join $cases flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line 'worst slack max 96.69.25'}

test slack-missing {a missing report fails} -body {
    flow_report::worst_slacks [file join $cases no_such_timing.rpt]
} -returnCodes error -match glob -result {timing report not found*}

# --------------------------------------------------------------------------
# The bench command on a flow folder
# --------------------------------------------------------------------------
# Builds a flow folder from the cases, with the database AGE seconds newer
# than the reports (negative: older), and without the files named in LEAVE.
proc make_work {name {age -100} {leave {}}} {
    set work [makeDirectory $name]
    set results [file join $work results sky130hd sevclk_wake base]
    set logs [file join $work logs sky130hd sevclk_wake base]
    file mkdir $results $logs
    set files [dict create \
        odb [file join $results 6_final.odb] \
        finished [file join $work finished] \
        route [file join $logs 5_2_route.json] \
        slow [file join $work timing_slow.rpt] \
        fast [file join $work timing_fast.rpt]]
    dict for {key path} $files {
        if {$key in $leave} { continue }
        switch -- $key {
            route   { file copy -force [file join $::cases flow_route_metrics.json] $path }
            slow    { file copy -force [file join $::cases flow_timing_known.rpt] $path }
            fast    { file copy -force [file join $::cases flow_timing_violated.rpt] $path }
            default { close [open $path w] }
        }
    }
    set now [clock seconds]
    dict for {key path} $files {
        if {[file exists $path]} {
            file mtime $path [expr {$key eq "odb" ? $now + $age : $now}]
        }
    }
    return $work
}

proc run_bench {work} {
    set code [catch {exec [info nameofexecutable] [file join $::root benches flow.tcl] $work 2>@1} output]
    set judged [regexp -all -line {^\w+ = \S+$} $output]
    return [list $code $judged $output]
}

test bench-known {every figure from a complete folder} -body {
    lassign [run_bench [make_work complete]] code judged output
    list $code $judged [string map {\n |} $output]
} -result {0 5 {violations = 5|setup_slack_slow_ns = 96.6925|hold_slack_slow_ns = 0.6438|setup_slack_fast_ns = 96.6925|hold_slack_fast_ns = -0.0512}}

test bench-unfinished {no stamp, no figures} -body {
    lassign [run_bench [make_work unfinished -100 finished]] code judged output
    list $code $judged
} -result {1 0}

test bench-no-database {no database, no figures} -body {
    lassign [run_bench [make_work no_database -100 odb]] code judged output
    list $code $judged
} -result {1 0}

test bench-no-report {a missing corner report, no figures} -body {
    lassign [run_bench [make_work no_report -100 fast]] code judged output
    list $code $judged
} -result {1 0}

test bench-stale {a report older than the database, no figures} -body {
    lassign [run_bench [make_work stale 100]] code judged output
    list $code $judged [string match {*older than*} $output]
} -result {1 0 1}

test bench-missing-folder {no flow folder at all} -body {
    lassign [run_bench [file join [temporaryDirectory] no_such_flow]] code judged output
    list $code $judged
} -result {1 0}

cleanupTests
file delete -force [temporaryDirectory]
