# ==========================================================================
# test_ptat_loop_post.tcl  tests of the PTAT loop margin
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests post_run.tcl]
source [file join $root scripts measure.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Margin and unity-gain frequency of 50 / ((1 + jf/1k)(1 + jf/p2)), by
# bisection on the magnitude, apart from the code under test
proc two_pole {p2} {
    set low 1e3
    set high 1e7
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {50.0 / sqrt((1 + ($f / 1e3) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$gain > 1} { set low $f } else { set high $f }
    }
    set pm [expr {180.0 - (atan($f / 1e3) + atan($f / $p2)) * 180.0 / acos(-1)}]
    list $pm $f
}

# Loop gain k / (1 + jf/pole) at the given frequencies
proc one_pole {k pole frequencies} {
    lmap f $frequencies {
        set x [expr {$f / $pole}]
        list [expr {$k / (1 + $x * $x)}] [expr {-$k * $x / (1 + $x * $x)}]
    }
}

proc decades {from to per} {
    set result {}
    for {set k 0} {$from * 10 ** (double($k) / $per) <= $to * 1.0000001} {incr k} {
        lappend result [expr {$from * 10 ** (double($k) / $per)}]
    }
    return $result
}

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ptat_loop_post_[pid]]
file mkdir $work

# Both loops of the case deck, through the bench's own probe, once
set known [file join $work known]
file mkdir $known
set ngspice_ok [expr {![catch {
    exec sh -c "cd '$known' && ngspice -b '[file join $root tests cases loop_two_pole.sp]'" 2>@1
} ngspice_output]}]

# --------------------------------------------------------------------------
# Measurement on known loops
# --------------------------------------------------------------------------
test loop-margin-one-pole {a 100 / (1 + jf/1k) loop crosses at 99.995 kHz with 90.57 deg} -body {
    set frequencies [decades 1 1e8 20]
    set margin [measure::loop_margin $frequencies [one_pole 100.0 1e3 $frequencies]]
    list [near [dict get $margin ugf_hz] [expr {1e3 * sqrt(9999)}] 50] \
        [near [dict get $margin pm_deg] [expr {180 - atan(sqrt(9999)) * 180 / acos(-1)}] 0.05] \
        [near [dict get $margin dc_gain_db] 40.0 0.01]
} -result {1 1 1}

test loop-margin-positive-feedback {a loop at 180 deg at low frequency fails} -body {
    set frequencies [decades 1 1e8 20]
    measure::loop_margin $frequencies [one_pole -100.0 1e3 $frequencies]
} -returnCodes error -match glob -result {*not negative feedback*}

test loop-margin-no-crossing {a loop still above 0 dB at the last frequency fails} -body {
    set frequencies [decades 1 1e4 20]
    measure::loop_margin $frequencies [one_pole 100.0 1e3 $frequencies]
} -returnCodes error -match glob -result {*0 dB at the last frequency*}

test loop-margin-order {frequencies that do not rise fail} -body {
    measure::loop_margin {1 10 5} {{10 0} {5 -5} {1 -1}}
} -returnCodes error -match glob -result {*above the one before*}

test lowest-both-orders {the lowest of two unequal values in either order} -body {
    list [measure::lowest {40.5 53.3}] [measure::lowest {53.3 40.5}]
} -result {40.5 40.5}

test lowest-garbled {a value that is no number fails} -body {
    measure::lowest {40.5 nan}
} -returnCodes error -match glob -result {*not a number*}

# --------------------------------------------------------------------------
# Post-script on the case deck's probe responses
# --------------------------------------------------------------------------
test loop-post-known {Tian's probe on two analytic loops gives their margins} -body {
    if {!$ngspice_ok} { error "ngspice failed: $ngspice_output" }
    set f [run_post ptat_loop_post.tcl $known]
    lassign [two_pole 50e3] pm0 ugf0
    lassign [two_pole 25e3] pm1 ugf1
    list [near [dict get $f pm_charge_deg] $pm0 0.05] \
        [near [dict get $f pm_discharge_deg] $pm1 0.05] \
        [near [dict get $f ugf_charge_khz] [expr {$ugf0 / 1e3}] [expr {$ugf0 / 1e3 * 2e-3}]] \
        [near [dict get $f ugf_discharge_khz] [expr {$ugf1 / 1e3}] [expr {$ugf1 / 1e3 * 2e-3}]] \
        [near [dict get $f dc_gain_charge_db] [expr {20 * log10(50)}] 0.05] \
        [near [dict get $f pm_deg] $pm1 0.05]
} -result {1 1 1 1 1 1}

test loop-post-swapped {the lower margin is taken with the halves swapped} -setup {
    file mkdir $work/swapped
    file copy -force $known/loop_0.dat $work/swapped/loop_1.dat
    file copy -force $known/loop_1.dat $work/swapped/loop_0.dat
} -body {
    set f [run_post ptat_loop_post.tcl $work/swapped]
    lassign [two_pole 25e3] pm1
    list [near [dict get $f pm_charge_deg] $pm1 0.05] [near [dict get $f pm_deg] $pm1 0.05]
} -result {1 1}

# The voltage injection left at zero: current injection alone reads the
# gain into a gate node, far above the loop's own
proc zero_voltage_injection {from to} {
    set handle [open $from r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $to w]
    puts $handle [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        puts $handle [join [lreplace $fields 1 4 0 0 0 0] " "]
    }
    close $handle
}

test loop-post-one-injection {a run without the voltage injection fails} -setup {
    file mkdir $work/current_only
    zero_voltage_injection $known/loop_0.dat $work/current_only/loop_0.dat
    file copy -force $known/loop_1.dat $work/current_only/loop_1.dat
} -body {
    run_post ptat_loop_post.tcl $work/current_only
} -returnCodes error -match glob -result {*voltage injection*not applied*}

test loop-post-missing {a run with one half missing fails} -setup {
    file mkdir $work/half
    file copy -force $known/loop_0.dat $work/half/loop_0.dat
} -body {
    run_post ptat_loop_post.tcl $work/half
} -returnCodes error -match glob -result {*cannot read*loop_1.dat*}

test loop-post-garbled {a probe response that is no number fails} -setup {
    file mkdir $work/garbled
    set handle [open $known/loop_1.dat r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 5]]
    set lines [lreplace $lines 5 5 [join [lreplace $fields 3 3 nan] " "]]
    set handle [open $work/garbled/loop_1.dat w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    file copy -force $known/loop_0.dat $work/garbled/loop_0.dat
} -body {
    run_post ptat_loop_post.tcl $work/garbled
} -returnCodes error -match glob -result {*not a number*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
