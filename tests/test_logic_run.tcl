# ==========================================================================
# test_logic_run.tcl       tests of the wake gate testbench runner
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches logic run.tcl]

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# --------------------------------------------------------------------------
# Testbench log
# --------------------------------------------------------------------------
test bench-clean {every check passed} -body {
    logic_run::tally_bench [case_text logic_bench_clean.log]
} -result 0

test bench-two-failed {two failed checks are counted} -body {
    logic_run::tally_bench [case_text logic_bench_two_fail.log]
} -result 2

test bench-missing {a check that did not run is an error} -body {
    logic_run::tally_bench [case_text logic_bench_missing.log]
} -returnCodes error -match glob -result {check repulse_2p_running did not run}

test bench-garbled {an unparsed check line is an error} -body {
    logic_run::tally_bench [case_text logic_bench_garbled.log]
} -returnCodes error -match glob -result {unparsed check line*}

test bench-unfinished {a log without its closing line is an error} -body {
    logic_run::tally_bench [case_text logic_bench_unfinished.log]
} -returnCodes error -result {testbench did not finish}

test bench-miscount {a closing count that disagrees is an error} -body {
    logic_run::tally_bench [case_text logic_bench_miscount.log]
} -returnCodes error -match glob -result {closing line*disagrees*}

test bench-empty {an empty log is an error} -body {
    logic_run::tally_bench ""
} -returnCodes error -match glob -result {check * did not run}

# --------------------------------------------------------------------------
# Reset test logs
# --------------------------------------------------------------------------
test reset-clean {no unknown output in any case} -body {
    logic_run::tally_reset [case_text reset_clean.log]
} -result 0

test reset-five {unknown outputs of two cases add up} -body {
    logic_run::tally_reset [case_text reset_five_unknown.log]
} -result 5

test reset-missing {a case that did not run is an error} -body {
    logic_run::tally_reset [case_text reset_missing_case.log]
} -returnCodes error -result {reset case seed_9 did not run}

test reset-no-edges {a case without a released clock is an error} -body {
    logic_run::tally_reset [case_text reset_no_edges.log]
} -returnCodes error -result {reset case seed_12 never released the clock}

test reset-garbled {an unparsed case line is an error} -body {
    logic_run::tally_reset [case_text reset_garbled.log]
} -returnCodes error -match glob -result {unparsed reset line*}

# --------------------------------------------------------------------------
# Whole runs
# --------------------------------------------------------------------------
# Each returns the exit status and whether a figure was printed
proc run_logic {args} {
    global root
    set ::env(SIGNOFF_DIR) [file join $root build test_logic_run]
    set status [catch {exec tclsh benches/logic/run.tcl {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status [regexp -line {^(failures|reset_x) = } $output] $output]
}

set start [pwd]
cd $root

test run-clean {the gate passes its testbench and reset test} -body {
    lassign [run_logic] status figures output
    list $status $output
} -result [list 0 "failures = 0\nreset_x = 0"]

test run-missing-params {a missing model parameter file gives no figure} -body {
    lrange [run_logic -params [file join $cases model_absent.params]] 0 1
} -result {1 0}

test run-garbled-params {a garbled model parameter file gives no figure} -body {
    lrange [run_logic -params [file join $cases model_garbled.params]] 0 1
} -result {1 0}

test run-garbled-rtl {RTL that does not compile gives no figure} -body {
    lrange [run_logic -rtl [file join $cases garbled.v]] 0 1
} -result {1 0}

cd $start
cleanupTests
