# ==========================================================================
# test_model.tcl           tests of the real-number model
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join $root build test_model]
file mkdir $work

# --------------------------------------------------------------------------
# Probe runs
# --------------------------------------------------------------------------
# Each parameter file is compiled once into the probe bench. A run returns
# its exit status and its output; a failed compile counts as a failed run.
proc probe {params args} {
    global root work
    set image [file join $work [file rootname [file tail $params]].vvp]
    if {![file exists $image]} {
        set define "-DMODEL_PARAMS=\"$params\""
        if {[catch {exec iverilog -g2012 $define -o $image \
                [file join $root tests model_probe.sv] \
                [file join $root model sevclk_model.sv] 2>@1} message]} {
            file delete $image
            return [list 1 "compile: $message"]
        }
    }
    set plusargs {}
    foreach {name value} $args { lappend plusargs "+$name=$value" }
    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    return [list $status $output]
}

# Times of one signal's edges to a value, in seconds
proc edges {output signal value} {
    set times {}
    foreach line [split $output \n] {
        if {[llength $line] == 3 && [lindex $line 0] eq $signal && [lindex $line 1] eq $value} {
            lappend times [lindex $line 2]
        }
    }
    return $times
}

proc run_ok {params args} {
    lassign [probe $params {*}$args] status output
    if {$status != 0} { error "probe failed: $output" }
    return $output
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set round   [file join $cases model_round.params]
set typical [file join $cases model_typical.params]

# --------------------------------------------------------------------------
# Period law
# --------------------------------------------------------------------------
# Round set at code 8, 27 C, 1.8 V:
#   Itune = 34 x 5 nA = 170 nA, 2 Ct dVH / Itune = 2 x 10 pF x 50 mV / 170 nA
#   = 5.882353 us, 4 td = 4 us, T = 9.882353 us
test model-period-reference {period at the reference point} -body {
    set rises [edges [run_ok $round stop_us 80] clkr 1]
    near [expr {[lindex $rises 5] - [lindex $rises 4]}] 9.882353e-6 5e-4
} -result 1

# Code 0, 70 C, 1.98 V: PTAT cancels in the first term,
#   2 x 10 pF x 50 mV x 1.043 / (26 x 5 nA x 0.9785 x 1.018) = 8.054384 us,
#   td = 1 us x (19/11)^0.5 x 1.086 = 1.427284 us, T = 13.763519 us
test model-period-hot {period at code 0, 70 C and 1.98 V} -body {
    set rises [edges [run_ok $round stop_us 100 code 0 temp 70 vdd 1.98] clkr 1]
    near [expr {[lindex $rises 5] - [lindex $rises 4]}] 13.763519e-6 5e-4
} -result 1

# Code 15, 0 C, 1.62 V:
#   2 x 10 pF x 50 mV x 0.973 / (41 x 5 nA x 1.0135 x 0.982) = 4.768961 us,
#   td = 1 us x (19/26)^0.5 x 0.946 = 0.808688 us, T = 8.003715 us
test model-period-cold {period at code 15, 0 C and 1.62 V} -body {
    set rises [edges [run_ok $round stop_us 80 code 15 temp 0 vdd 1.62] clkr 1]
    near [expr {[lindex $rises 5] - [lindex $rises 4]}] 8.003715e-6 5e-4
} -result 1

# Typical set: code 8 at 100.4 kHz, the figure that the set was written from
test model-typical-frequency {typical set at code 8} -body {
    set rises [edges [run_ok $typical stop_us 80] clkr 1]
    near [expr {1.0 / ([lindex $rises 5] - [lindex $rises 4])}] 100.4e3 2e-3
} -result 1

# Code 8 to 15 at 40 us: a whole cycle later the period is the code 15 one,
#   5.882353 us x 34/41 + 4 us x (19/26)^0.5 = 8.297450 us
test model-period-follows-code {every half period takes the present code} -body {
    set rises [edges [run_ok $round stop_us 100 code_next 15 change_us 40] clkr 1]
    list [near [expr {[lindex $rises 1] - [lindex $rises 0]}] 9.882353e-6 5e-4] \
         [near [expr {[lindex $rises end] - [lindex $rises end-1]}] 8.297450e-6 5e-4]
} -result {1 1}

# --------------------------------------------------------------------------
# Halves, start and stop
# --------------------------------------------------------------------------
# duty 0.3: CLKR high (discharge) for 2.964706 us, low for 6.917647 us
test model-halves {high and low halves in the right order} -body {
    set output [run_ok $round stop_us 80]
    set rises [edges $output clkr 1]
    set falls [edges $output clkr 0]
    # the first fall is the reset to 0 at time 0
    set high [expr {[lindex $falls 3] - [lindex $rises 2]}]
    set low  [expr {[lindex $rises 3] - [lindex $falls 3]}]
    list [near $high 2.964706e-6 5e-4] [near $low 6.917647e-6 5e-4]
} -result {1 1}

# EN at 1 us: RDY at 21 us, first CLKR edge a rise at 16 us
test model-start {ready and first edge after EN} -body {
    set output [run_ok $round stop_us 40]
    set clkr {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "clkr" && [lindex $line 2] > 0} { lappend clkr [lrange $line 1 2] }
    }
    set first [lindex $clkr 0]
    list [lindex $first 0] [near [lindex $first 1] 16e-6 1e-4] \
         [near [lindex [edges $output rdy 1] 0] 21e-6 1e-4]
} -result {1 1 1}

# EN falls at 37 us, inside the third high phase (35.76 to 38.73 us)
test model-stop {outputs low with EN and nothing after} -body {
    set output [run_ok $round stop_us 80 en_off_us 37]
    list [expr {[lindex [edges $output clkr 0] end] == 37e-6}] \
         [expr {[lindex [edges $output rdy 0] end] == 37e-6}] \
         [expr {[lindex [edges $output clkr 1] end] < 37e-6}]
} -result {1 1 1}

# --------------------------------------------------------------------------
# Parameter files that must stop the run
# --------------------------------------------------------------------------
foreach {name file} {
    missing-file  model_absent.params
    garbled       model_garbled.params
    missing-name  model_missing.params
    unknown-name  model_unknown.params
} {
    test model-fails-$name "parameter file $file stops the run" -body {
        lassign [probe [file join $cases $file] stop_us 40] status output
        list $status [regexp {FATAL} $output] [llength [edges $output clkr 1]]
    } -result {1 1 0}
}

cleanupTests
