# ==========================================================================
# test_measure.tcl         tests of the bench measurements
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# --------------------------------------------------------------------------
# Known signals
# --------------------------------------------------------------------------
# triangle 0..1, period 10, rises through 0.5 at 2.5 + 10k, falls at 7.5 + 10k,
# sampled at uneven points
proc triangle {} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= 40.0} {set t [expr {$t + 0.3 + 0.2 * (int($t * 7) % 3)}]} {
        set phase [expr {fmod($t, 10.0)}]
        lappend times $t
        lappend values [expr {$phase < 5.0 ? $phase / 5.0 : (10.0 - $phase) / 5.0}]
    }
    return [list $times $values]
}

test crossings-rise {rising crossings of a triangle} -body {
    lassign [triangle] times values
    set edges [measure::crossings $times $values 0.5 rise]
    list [llength $edges] [near [lindex $edges 0] 2.5 1e-9] [near [lindex $edges 3] 32.5 1e-9]
} -result {4 1 1}

test crossings-fall {falling crossings differ from rising ones} -body {
    lassign [triangle] times values
    set edges [measure::crossings $times $values 0.5 fall]
    list [llength $edges] [near [lindex $edges 0] 7.5 1e-9]
} -result {4 1}

test crossings-bad-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-length {unequal vectors fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*differ*}

test period-median {median spacing, one outlier ignored} -body {
    measure::period {0 10 20 30 70}
} -result 10

test period-short {two edges give no period} -body {
    measure::period {0 10}
} -returnCodes error -match glob -result {*fewer than three*}

test average-ramp {time average of a ramp on uneven samples} -body {
    near [measure::average {0 1 4 10} {0 1 4 10} 0 10] 5.0 1e-12
} -result 1

test average-window {average inside a window} -body {
    near [measure::average {0 2 3 10} {2 2 2 2} 1 9] 2.0 1e-12
} -result 1

test average-uncovered {a window past the data fails} -body {
    measure::average {0 1 2} {1 1 1} 0 5
} -returnCodes error -match glob -result {*do not cover*}

# --------------------------------------------------------------------------
# Gated pulses
# --------------------------------------------------------------------------
test pulses-clean {a clean burst of three periods} -body {
    set widths [measure::gated_pulses {0 10 20} {5 15 25} 10]
    measure::pulse_min_pct $widths 10
} -result 50.0

test pulses-runt-last {a runt at the end of a burst is found} -body {
    set widths [measure::gated_pulses {0 10 20} {5 15 20.5} 10]
    measure::pulse_min_pct $widths 10
} -result 5.0

test pulses-runt-first {a runt at the start of a burst is found} -body {
    set widths [measure::gated_pulses {0 10 20} {0.5 15 25} 10]
    measure::pulse_min_pct $widths 10
} -result 5.0

test pulses-short-low {a short low pulse inside a burst is found} -body {
    set widths [measure::gated_pulses {0 5.8 20} {5 15 25} 10]
    expr {round([measure::pulse_min_pct $widths 10])}
} -result 8

test pulses-gap {the gap between bursts is no pulse} -body {
    set widths [measure::gated_pulses {0 10 60 70} {5 15 65 75} 10]
    list [llength $widths] [measure::pulse_min_pct $widths 10]
} -result {6 50.0}

test pulses-open {a pulse that never falls fails} -body {
    measure::gated_pulses {0 10} {5} 10
} -returnCodes error -match glob -result {*never falls*}

test pulses-none {no pulse fails} -body {
    measure::pulse_min_pct {} 10
} -returnCodes error -match glob -result {*no gated pulse*}

# --------------------------------------------------------------------------
# Trim
# --------------------------------------------------------------------------
# linear trim: f = 100 * (26 + code) / 34
proc linear_trim {} {
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        lappend result [expr {100.0 * (26 + $code) / 34.0}]
    }
    return $result
}

test trim-linear {code 8 at 100 kHz, steps of 1/34, ranges of 8/34 and 7/34} -body {
    set figures [measure::trim_figures [linear_trim] 100.0]
    list [dict get $figures trim_code] \
        [near [dict get $figures f_trim_khz] 100.0 1e-9] \
        [near [dict get $figures step_max_pct] [expr {100.0 / 34}] 1e-9] \
        [near [dict get $figures range_dn_pct] [expr {800.0 / 34}] 1e-9] \
        [near [dict get $figures range_up_pct] [expr {700.0 / 34}] 1e-9]
} -result {8 1 1 1 1}

test trim-step-first {a large first step is the worst} -body {
    set frequencies [linear_trim]
    lset frequencies 0 [expr {[lindex $frequencies 0] - 5.0}]
    near [dict get [measure::trim_figures $frequencies 100.0] step_max_pct] \
        [expr {(5.0 + 100.0 / 34) }] 1e-9
} -result 1

test trim-step-last {a large last step is the worst} -body {
    set frequencies [linear_trim]
    lset frequencies 15 [expr {[lindex $frequencies 15] + 5.0}]
    near [dict get [measure::trim_figures $frequencies 100.0] step_max_pct] \
        [expr {(5.0 + 100.0 / 34) }] 1e-9
} -result 1

test trim-best-low {the nearest code is found below the target} -body {
    set frequencies [linear_trim]
    set frequencies [lmap f $frequencies {expr {$f * 1.02}}]
    dict get [measure::trim_figures $frequencies 100.0] trim_code
} -result 7

test trim-best-high {the nearest code is found above the target} -body {
    set frequencies [linear_trim]
    set frequencies [lmap f $frequencies {expr {$f * 0.98}}]
    dict get [measure::trim_figures $frequencies 100.0] trim_code
} -result 9

test trim-count {fifteen frequencies fail} -body {
    measure::trim_figures [lrange [linear_trim] 0 14] 100.0
} -returnCodes error -match glob -result {*not 16*}

test trim-garbled {a word among the frequencies fails} -body {
    measure::trim_figures [lreplace [linear_trim] 3 3 nan] 100.0
} -returnCodes error -match glob -result {*not a positive number*}

test trim-negative {a negative frequency fails} -body {
    measure::trim_figures [lreplace [linear_trim] 3 3 -80] 100.0
} -returnCodes error -match glob -result {*not a positive number*}

# --------------------------------------------------------------------------
# Untracked part of the period
# --------------------------------------------------------------------------
# T = a/N + b over N = 26 + code, as frequencies
proc bank_law {a b} {
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        lappend result [expr {1.0 / ($a / (26.0 + $code) + $b)}]
    }
    return $result
}

test untracked-none {a period that scales with 1/N has no untracked part} -body {
    set figures [measure::untracked [bank_law 340.0 0.0] 26]
    list [near [dict get $figures untracked_pct] 0.0 1e-9] \
        [near [dict get $figures untracked_residual_pct] 0.0 1e-9]
} -result {1 1}

test untracked-positive {b = 0.5 against T(8) = 10.5} -body {
    set figures [measure::untracked [bank_law 340.0 0.5] 26]
    list [near [dict get $figures untracked_pct] [expr {100 * 0.5 / 10.5}] 1e-9] \
        [near [dict get $figures untracked_residual_pct] 0.0 1e-9]
} -result {1 1}

test untracked-negative {b = -0.3 against T(8) = 9.7 keeps its sign} -body {
    set figures [measure::untracked [bank_law 340.0 -0.3] 26]
    near [dict get $figures untracked_pct] [expr {-100 * 0.3 / 9.7}] 1e-9
} -result 1

test untracked-offset {the bank offset is used, not the code alone} -body {
    set figures [measure::untracked [bank_law 340.0 0.0] 13]
    expr {abs([dict get $figures untracked_pct]) > 1}
} -result 1

test untracked-residual {code 8 two percent fast misses the fit by two percent} -body {
    set frequencies [bank_law 340.0 0.5]
    lset frequencies 8 [expr {[lindex $frequencies 8] * 1.02}]
    set figures [measure::untracked $frequencies 26]
    near [dict get $figures untracked_residual_pct] -2.0 1e-9
} -result 1

test untracked-garbled {a word at code 15 fails} -body {
    measure::untracked [lreplace [bank_law 340.0 0.5] 15 15 nan] 26
} -returnCodes error -match glob -result {*not a positive number*}

test untracked-count {fifteen frequencies fail} -body {
    measure::untracked [lrange [bank_law 340.0 0.5] 0 14] 26
} -returnCodes error -match glob -result {*not 16*}

# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------
test table-known {a wrdata table is read by column name} -body {
    set data [measure::read_table [file join $cases wrdata_three_rows.dat] {time v(clk)}]
    list [dict get $data time] [dict get $data v(clk)]
} -result {{0.0 1e-06 2e-06} {0.0 0.9 1.8}}

test table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such_file.dat] {time}
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled {a word in a table fails} -body {
    measure::read_table [file join $cases wrdata_garbled.dat] {time v(clk)}
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a short row fails} -body {
    measure::read_table [file join $cases wrdata_short_row.dat] {time v(clk)}
} -returnCodes error -match glob -result {*fields*}

test table-no-column {a missing column fails} -body {
    measure::read_table [file join $cases wrdata_three_rows.dat] {time v(ena)}
} -returnCodes error -match glob -result {*no column*}

test figures-known {figures are read from a log} -body {
    set figures [measure::read_figures [file join $cases run_log_figures.log]]
    list [dict get $figures f_code_0] [dict get $figures f_code_15] [dict size $figures]
} -result {76.4 120.6 2}

test figures-garbled {a figure that is no number fails} -body {
    measure::read_figures [file join $cases run_log_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test figures-missing {a missing log fails} -body {
    measure::read_figures [file join $cases no_such_file.log]
} -returnCodes error -match glob -result {*cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
