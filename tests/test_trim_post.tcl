# ==========================================================================
# test_trim_post.tcl       tests of the trim bench's figures
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests post_run.tcl]

proc write_log {path frequencies} {
    set handle [open $path w]
    puts $handle "Circuit: sevclk trim"
    set code 0
    foreach frequency $frequencies {
        puts $handle "f_code_$code = $frequency"
        puts $handle "No. of Data Rows : 51001"
        incr code
    }
    close $handle
}


proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# f = 96 * (26 + code) / 34: code 8 at 96 kHz, code 9 nearest 100 kHz
proc linear {} {
    lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {96.0 * (26 + $code) / 34}}
}

set work [file join [tcltest::temporaryDirectory] trim_post_test]
file mkdir $work

test trim-post-known {linear trim read from a run log} -setup {
    file mkdir $work/known
    write_log $work/known/run.log [linear]
} -body {
    set f [run_post trim_post.tcl $work/known]
    list [dict get $f trim_code] [near [dict get $f f_trim_khz] [expr {96.0 * 35 / 34}] 1e-6] \
        [near [dict get $f step_max_pct] [expr {100.0 / 34}] 1e-6] \
        [near [dict get $f range_dn_pct] [expr {800.0 / 34}] 1e-6] \
        [near [dict get $f range_up_pct] [expr {700.0 / 34}] 1e-6] \
        [near [dict get $f untracked_pct] 0.0 1e-6] \
        [near [dict get $f untracked_residual_pct] 0.0 1e-6]
} -result {9 1 1 1 1 1 1}

# T = 1000/N + 0.3 in us, printed in the bench's order of codes
test trim-post-untracked {untracked part from a run log in Gray order} -setup {
    file mkdir $work/gray
    set handle [open $work/gray/run.log w]
    foreach code {0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8} {
        puts $handle "f_code_$code = [expr {1e3 / (1000.0 / (26 + $code) + 0.3)}]"
        puts $handle "hold_us_code_$code = 60"
    }
    close $handle
} -body {
    set f [run_post trim_post.tcl $work/gray]
    set period8 [expr {1000.0 / 34 + 0.3}]
    list [near [dict get $f untracked_pct] [expr {100 * 0.3 / $period8}] 1e-4] \
        [near [dict get $f untracked_residual_pct] 0.0 1e-4] \
        [near [dict get $f range_up_pct] [expr {100 * ($period8 / (1000.0 / 41 + 0.3) - 1)}] 1e-4]
} -result {1 1 1}

test trim-post-missing-code {a run log without code 12 fails} -setup {
    file mkdir $work/short
    write_log $work/short/run.log [lrange [linear] 0 11]
} -body {
    run_post trim_post.tcl $work/short
} -returnCodes error -match glob -result {*code 12*}

test trim-post-garbled {a code whose frequency is no number fails} -setup {
    file mkdir $work/garbled
    write_log $work/garbled/run.log [lreplace [linear] 5 5 -nan]
} -body {
    run_post trim_post.tcl $work/garbled
} -returnCodes error -match glob -result {*not a number*}

test trim-post-no-log {a run without a log fails} -setup {
    file mkdir $work/none
} -body {
    run_post trim_post.tcl $work/none
} -returnCodes error -match glob -result {*cannot read*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
