# ==========================================================================
# test_mismatch.tcl        tests of the mismatch spread
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# one folder per sample, each with a run log holding the given line
proc write_runs {directory lines} {
    file mkdir $directory
    set sample 1
    foreach line $lines {
        file mkdir [file join $directory tt_sample_$sample]
        set handle [open [file join $directory tt_sample_$sample run.log] w]
        puts $handle "Circuit: sevclk osc"
        puts $handle $line
        puts $handle "idd_ua = 1.5"
        close $handle
        incr sample
    }
}

proc run_mismatch {directory} {
    set script [file join $::root scripts mismatch.tcl]
    set code [catch {exec tclsh $script $directory f_khz 2>@1} output]
    if {$code} { error $output }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

set work [file join [tcltest::temporaryDirectory] mismatch_test]

# --------------------------------------------------------------------------
# Spread
# --------------------------------------------------------------------------
test spread-known {98, 100 and 102: mean 100, sigma 2} -body {
    set spread [measure::spread {98 100 102}]
    list [near [dict get $spread mean] 100.0 1e-12] [near [dict get $spread sigma] 2.0 1e-12] \
        [near [dict get $spread sigma_over_mean] 0.02 1e-12]
} -result {1 1 1}

test spread-order {the order of the samples does not matter} -body {
    expr {[dict get [measure::spread {102 98 100}] sigma] == [dict get [measure::spread {98 100 102}] sigma]}
} -result 1

test spread-one {one sample gives no spread} -body {
    measure::spread {100}
} -returnCodes error -match glob -result {*at least two*}

test spread-garbled {a word among the samples fails} -body {
    measure::spread {98 nan 102}
} -returnCodes error -match glob -result {*not a number*}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
test runs-known {three sample runs} -setup {
    write_runs $work/known {{f_khz = 98} {f_khz = 100} {f_khz = 102}}
} -body {
    set figures [run_mismatch $work/known]
    list [dict get $figures samples] [near [dict get $figures f_khz_sigma_over_mean] 0.02 1e-9]
} -result {3 1}

test runs-missing {a sample without the figure fails} -setup {
    write_runs $work/missing {{f_khz = 98} {ERROR: measurement tc2 failed} {f_khz = 102}}
} -body {
    run_mismatch $work/missing
} -returnCodes error -match glob -result {*tt_sample_2 has no f_khz*}

test runs-garbled {a garbled figure fails} -setup {
    write_runs $work/garbled {{f_khz = 98} {f_khz = 1.0e} {f_khz = 102}}
} -body {
    run_mismatch $work/garbled
} -returnCodes error -match glob -result {*not a number*}

test runs-none {a folder without samples fails} -setup {
    file mkdir $work/none
} -body {
    run_mismatch $work/none
} -returnCodes error -match glob -result {*no sample runs*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
