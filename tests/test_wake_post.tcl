# ==========================================================================
# test_wake_post.tcl       tests of the wake bench's figures
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests post_run.tcl]

# --------------------------------------------------------------------------
# Synthetic wake waveforms
# --------------------------------------------------------------------------
# CLKR has a 10 us period, rising at 5 + 10k us. Three enables: EN rises at
# 2, 152 and 302 us, RDY 1 us later, EN falls at 122, 272 and 422 us and ENA
# at 130, 280 and 430 us. Each burst passes 9 gated pulses, the first on
# CLKR's fourth rising edge after RDY. Edges take 1 ns.
proc edges_to_wave {edges high} {
    # edges: list of {time rise|fall}; returns breakpoints {time value}
    set points [list 0.0 0.0]
    foreach {time kind} $edges {
        set time [expr {$time * 1e-6}]
        if {$kind eq "rise"} {
            lappend points $time 0.0 [expr {$time + 1e-9}] $high
        } else {
            lappend points $time $high [expr {$time + 1e-9}] 0.0
        }
    }
    return $points
}

proc value_at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq {}} { break }
        if {$time >= $t0 && $time <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set value $v1
    }
    return $value
}

proc write_wake {path first_offset runt_width} {
    set high 1.8
    set clkr {}
    for {set k 0} {$k < 48} {incr k} {
        lappend clkr [expr {10.0 * $k + 5}] rise [expr {10.0 * $k + 10}] fall
    }
    set en  {2 rise 122 fall 152 rise 272 fall 302 rise 422 fall}
    set ena {2 rise 130 fall 152 rise 280 fall 302 rise 430 fall}
    set rdy {3 rise 130 fall 153 rise 280 fall 303 rise 430 fall}
    set clk {}
    foreach start {35 185 335} {
        for {set pulse 0} {$pulse < 9} {incr pulse} {
            set rise [expr {$start + $first_offset + 10.0 * $pulse}]
            set width 5.0
            if {$start == 335 && $pulse == 8 && $runt_width > 0} { set width $runt_width }
            lappend clk $rise rise [expr {$rise + $width}] fall
        }
    }
    set waves [list \
        [edges_to_wave $clk $high] [edges_to_wave $clkr $high] [edges_to_wave $en $high] \
        [edges_to_wave $ena $high] [edges_to_wave $rdy $high]]
    set times {}
    foreach wave $waves {
        foreach {time value} $wave { lappend times $time }
    }
    for {set t 0} {$t <= 480} {incr t} { lappend times [expr {$t * 1e-6}] }
    set times [lsort -real -unique $times]

    set handle [open $path w]
    puts $handle " time v(clk) v(xdut.clkr) v(en) v(xdut.ena) v(xdut.rdy) i(vdda)"
    foreach time $times {
        set row [list $time]
        foreach wave $waves { lappend row [value_at $wave $time] }
        lappend row [expr {$time > 430e-6 ? -1e-9 : -1e-6}]
        puts $handle " [join $row { }]"
    }
    close $handle
}


proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

set work [file join [tcltest::temporaryDirectory] wake_post_test]
file mkdir $work

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------
test wake-clean {a clean run: 33 us to the first edge, 50 % pulses, fourth edge} -setup {
    file mkdir $work/clean
    write_wake $work/clean/wake.dat 0.0 0
} -body {
    set f [run_post wake_post.tcl $work/clean]
    list [near [dict get $f t_first_us] 33.0 0.01] \
        [near [dict get $f pulse_min_pct] 50.0 0.01] \
        [near [dict get $f pulse_min_edge_pct] 50.0 0.01] \
        [dict get $f first_edge_index_min] [dict get $f first_edge_index_max] \
        [near [dict get $f ena_lag_min_us] 10.0 0.01] \
        [dict get $f edges_after_disable] \
        [near [dict get $f idda_off_na] 1.0 0.01] \
        [dict get $f gated_pulses]
} -result {1 1 1 4 4 1 0 1 51}

test wake-runt-last {a runt at the end of the third burst is found} -setup {
    file mkdir $work/runt
    write_wake $work/runt/wake.dat 0.0 0.5
} -body {
    set f [run_post wake_post.tcl $work/runt]
    list [near [dict get $f pulse_min_pct] 5.0 0.01] [near [dict get $f pulse_min_edge_pct] 5.0 0.01]
} -result {1 1}

test wake-early-edge {a gate that opens one edge early is reported as the third edge} -setup {
    file mkdir $work/early
    write_wake $work/early/wake.dat -10.0 0
} -body {
    set f [run_post wake_post.tcl $work/early]
    list [dict get $f first_edge_index_min] [near [dict get $f t_first_us] 23.0 0.01]
} -result {3 1}

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------
test wake-missing {a run without wake.dat fails} -setup {
    file mkdir $work/missing
} -body {
    run_post wake_post.tcl $work/missing
} -returnCodes error -match glob -result {*cannot read*}

test wake-garbled {a garbled wake.dat fails} -setup {
    file mkdir $work/garbled
    write_wake $work/garbled/wake.dat 0.0 0
    set handle [open $work/garbled/wake.dat a]
    puts $handle " 4.9e-4 1.8 high 0 0 0 0"
    close $handle
} -body {
    run_post wake_post.tcl $work/garbled
} -returnCodes error -match glob -result {*not a number*}

test wake-two-enables {a run with two enables instead of three fails} -setup {
    file mkdir $work/two
    write_wake $work/two/wake.dat 0.0 0
    set handle [open $work/two/wake.dat r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $work/two/wake.dat w]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string is double [lindex $fields 0]] && [lindex $fields 0] > 3.0e-4} { break }
        puts $handle $line
    }
    close $handle
} -body {
    run_post wake_post.tcl $work/two
} -returnCodes error -match glob -result {*three enables*}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
