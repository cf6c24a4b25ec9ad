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

# --------------------------------------------------------------------------
# Trim bank steps
# --------------------------------------------------------------------------
set cases [file join $root tests cases]

# currents of 26 + code units
proc linear_bank {unit} {
    set values {}
    for {set code 0} {$code < 16} {incr code} { lappend values [expr {$unit * (26 + $code)}] }
    return $values
}

# one folder per sample, each holding a copy of the given case file
proc copy_runs {directory names} {
    file mkdir $directory
    set sample 1
    foreach name $names {
        file mkdir [file join $directory tt_sample_$sample]
        file copy -force [file join $::cases $name] [file join $directory tt_sample_$sample run.log]
        incr sample
    }
}

proc run_trim_steps {directory} {
    set script [file join $::root scripts trim_steps.tcl]
    set code [catch {exec tclsh $script $directory 2>@1} output]
    if {$code} { error $output }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

test code-values-order {values come in code order from the figures} -body {
    set figures [dict create]
    for {set code 15} {$code >= 0} {incr code -1} { dict set figures i_chg_code_$code [expr {100 + $code}] }
    measure::code_values $figures i_chg_code
} -result {100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115}

test code-values-missing {a missing code fails} -body {
    set figures [dict create]
    foreach code {0 1 2 3 4 5 6 7 8 9 10 11 13 14 15} { dict set figures i_chg_code_$code 100 }
    measure::code_values $figures i_chg_code
} -returnCodes error -match glob -result {*no i_chg_code_12}

test code-values-garbled {a word for a current fails} -body {
    set figures [dict create]
    for {set code 0} {$code < 16} {incr code} { dict set figures i_dis_code_$code 100 }
    dict set figures i_dis_code_4 nan
    measure::code_values $figures i_dis_code
} -returnCodes error -match glob -result {*i_dis_code_4 = 'nan' is not a positive number}

test code-steps-linear {26 + code units: every step is 100/34 %} -body {
    set steps [measure::code_steps [linear_bank 5.0]]
    set result [llength $steps]
    foreach step $steps { lappend result [near $step [expr {100.0 / 34}] 1e-9] }
    set result
} -result {15 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test code-steps-binary {half a unit more from code 8: only the step 7 to 8 grows, all on I(8)} -body {
    set values [linear_bank 5.0]
    for {set code 8} {$code < 16} {incr code} { lset values $code [expr {5.0 * (26.5 + $code)}] }
    set steps [measure::code_steps $values]
    list [near [lindex $steps 7] [expr {150.0 / 34.5}] 1e-9] [near [lindex $steps 6] [expr {100.0 / 34.5}] 1e-9] \
        [near [lindex $steps 8] [expr {100.0 / 34.5}] 1e-9]
} -result {1 1 1}

test code-steps-falling {a falling bank gives negative steps} -body {
    set steps [measure::code_steps [lreverse [linear_bank 5.0]]]
    list [near [lindex $steps 0] [expr {-100.0 / 33}] 1e-9] [near [lindex $steps end] [expr {-100.0 / 33}] 1e-9]
} -result {1 1}

test code-steps-short {fifteen codes fail} -body {
    measure::code_steps [lrange [linear_bank 5.0] 0 14]
} -returnCodes error -match glob -result {*15 code values, not 16}

test code-steps-garbled {a word among the currents fails} -body {
    measure::code_steps [lreplace [linear_bank 5.0] 8 8 {}]
} -returnCodes error -match glob -result {*is not a positive number}

test step-max-first {the largest step comes first} -body {
    measure::step_max {3.5 2.9 2.8 3.1}
} -result 3.5

test step-max-last {the largest step comes last} -body {
    measure::step_max {2.8 3.1 2.9 3.5}
} -result 3.5

test step-max-sign {a larger falling step wins, with its sign} -body {
    measure::step_max {2.9 -3.2 3.1}
} -result -3.2

test step-max-garbled {a word among the steps fails} -body {
    measure::step_max {2.9 x 3.1}
} -returnCodes error -match glob -result {*not a number*}

test statistics-known {1 to 4 against 3: mean 2.5, sigma, worst 4, one over} -body {
    set statistics [measure::sample_statistics {1 2 3 4} 3]
    list [near [dict get $statistics mean] 2.5 1e-12] [near [dict get $statistics sigma] [expr {sqrt(5.0 / 3)}] 1e-12] \
        [dict get $statistics worst] [dict get $statistics over]
} -result {1 1 4 1}

test statistics-falling {the worst sample comes first} -body {
    set statistics [measure::sample_statistics {4 3 2 1} 3]
    list [dict get $statistics worst] [dict get $statistics over]
} -result {4 1}

test statistics-one {one sample gives no statistics} -body {
    measure::sample_statistics {3.2} 3
} -returnCodes error -match glob -result {*at least two*}

test steps-runs-known {two linear samples and one with a wide binary step} -setup {
    copy_runs $work/steps_known {trim_bank_linear.log trim_bank_binary_wide.log trim_bank_linear.log}
} -body {
    set figures [run_trim_steps $work/steps_known]
    set wide [expr {150.0 / 34.5}]
    set even [expr {100.0 / 34}]
    list [dict get $figures samples] \
        [near [dict get $figures chg_step_7_8_worst_pct] $wide 1e-4] \
        [near [dict get $figures chg_step_7_8_mean_pct] [expr {($wide + 2 * $even) / 3}] 1e-4] \
        [near [dict get $figures chg_step_max_worst_pct] $wide 1e-4] \
        [dict get $figures chg_step_max_over_limit] [dict get $figures chg_step_7_8_over_limit] \
        [near [dict get $figures dis_step_max_mean_pct] $even 1e-4] \
        [near [dict get $figures dis_step_max_sigma_pct] 0 1e-4] \
        [dict get $figures dis_step_7_8_over_limit]
} -result {3 1 1 1 1 1 1 1 0}

test steps-runs-order {the wide sample last gives the same worst} -setup {
    copy_runs $work/steps_order {trim_bank_linear.log trim_bank_linear.log trim_bank_binary_wide.log}
} -body {
    set figures [run_trim_steps $work/steps_order]
    near [dict get $figures chg_step_7_8_worst_pct] [expr {150.0 / 34.5}] 1e-4
} -result 1

test steps-runs-missing {a sample without one code fails} -setup {
    copy_runs $work/steps_missing {trim_bank_linear.log trim_bank_missing_code.log}
} -body {
    run_trim_steps $work/steps_missing
} -returnCodes error -match glob -result {*tt_sample_2: measure: no i_dis_code_5*}

test steps-runs-garbled {a garbled current fails} -setup {
    copy_runs $work/steps_garbled {trim_bank_garbled.log trim_bank_linear.log}
} -body {
    run_trim_steps $work/steps_garbled
} -returnCodes error -match glob -result {*i_chg_code_3 = '1.0e' is not a number*}

test steps-runs-none {a folder without samples fails} -setup {
    file mkdir $work/steps_none
} -body {
    run_trim_steps $work/steps_none
} -returnCodes error -match glob -result {*no sample runs*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
