# ==========================================================================
# test_model_fit.tcl       tests of the model's parameter fit
# ==========================================================================
package require tcltest
namespace import ::tcltest::*
set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# --------------------------------------------------------------------------
# Known parameter set and the runs it gives
# --------------------------------------------------------------------------
# Slopes of both signs, and unequal charge and discharge currents whose
# harmonic mean is the model's Itune
set known [dict create ct 7.3e-12 iu_ref 4.5e-9 iu_tc -5e-4 iu_kv 0.012 \
    units_fixed 26.0 dvh_ref 0.047 dvh_tc 2e-4 td_ref 1.3e-6 td_exp 0.6 \
    tail_fixed 11.0 td_tc 1.5e-3 duty 0.49 t_ready 12e-6 t_first 17e-6]

proc unit_current {params temp vdd} {
    dict with params {}
    expr {$iu_ref * [model_fit::ptat $temp] * (1.0 + $iu_tc * ($temp - 27.0))
          * (1.0 + $iu_kv * ($vdd - 1.8))}
}

# Bias rows, block runs and code runs of a corner at (temp, vdd)
proc synthetic {params temp vdd} {
    set bias {}
    foreach code {8 0 15} {
        foreach row_temp {0 27 70} {
            foreach row_vdd {1.62 1.8 1.98} {
                if {$code != 8 && ($row_temp != $temp || $row_vdd != $vdd)} { continue }
                set itune [expr {([dict get $params units_fixed] + $code)
                                 * [unit_current $params $row_temp $row_vdd]}]
                # ichg 3 % above the harmonic mean, idis to match
                set ichg [expr {1.03 * $itune}]
                set idis [expr {1.0 / (2.0 / $itune - 1.0 / $ichg)}]
                set itail [expr {0.55 * ([dict get $params tail_fixed] + $code)
                                 * [unit_current $params $row_temp $row_vdd]}]
                lappend bias [dict create temp $row_temp vdd $row_vdd code $code \
                    ichg $ichg idis $idis itail $itail vref 0.65 t_read_us 60]
            }
        }
    }
    set blocks {}
    foreach block_temp {0 27 70} {
        set window [expr {[dict get $params dvh_ref] * [model_fit::ptat $block_temp]
                          * (1.0 + [dict get $params dvh_tc] * ($block_temp - 27.0))}]
        set period [model_fit::period $params $vdd $block_temp 8]
        lappend blocks [dict create temp $block_temp f_block_khz [expr {1e-3 / $period}] \
            window_mv [expr {$window * 1e3}] td_ns 1100 duty [dict get $params duty] \
            t_ready_us [expr {[dict get $params t_ready] * 1e6}] \
            t_first_us [expr {[dict get $params t_first] * 1e6}]]
    }
    set codes [dict create]
    foreach code {0 15} {
        dict set codes $code [expr {1e-3 / [model_fit::period $params $vdd $temp $code]}]
    }
    return [list $bias $blocks $codes]
}

proc fit_at {params temp vdd} {
    lassign [synthetic $params $temp $vdd] bias blocks codes
    model_fit::fit [dict create temp $temp vdd $vdd] [dict get $params ct] $bias $blocks $codes
}

proc all_near {fitted expected tolerance} {
    set wrong {}
    dict for {name value} $expected {
        if {abs($value) < 1e-30} {
            if {abs([dict get $fitted $name]) > 1e-12} { lappend wrong $name }
        } elseif {![near [dict get $fitted $name] $value $tolerance]} {
            lappend wrong "$name [dict get $fitted $name] not $value"
        }
    }
    return $wrong
}

# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------
test fit-typical {every parameter comes back at 27 C and 1.8 V} -body {
    all_near [fit_at $known 27 1.8] $known 1e-6
} -result {}

test fit-slow {every parameter comes back at 0 C and 1.62 V} -body {
    all_near [fit_at $known 0 1.62] $known 1e-6
} -result {}

test fit-fast {every parameter comes back at 70 C and 1.98 V} -body {
    all_near [fit_at $known 70 1.98] $known 1e-6
} -result {}

test fit-signs {slopes of the other sign come back with it} -body {
    set flipped [dict replace $known iu_tc 8e-4 iu_kv -0.02 dvh_tc -3e-4 td_tc -1e-3 td_exp 0.3]
    all_near [fit_at $flipped 0 1.62] $flipped 1e-6
} -result {}

test fit-double-ct {a Ct twice too large leaves too little delay} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    set fitted [model_fit::fit {temp 27 vdd 1.8} [expr {2 * [dict get $known ct]}] $bias $blocks $codes]
    expr {[dict get $fitted td_ref] < 0.8 * [dict get $known td_ref]}
} -result 1

test fit-period-point {the fitted model gives the block period at the point} -body {
    lassign [synthetic $known 0 1.62] bias blocks codes
    set fitted [model_fit::fit {temp 0 vdd 1.62} [dict get $known ct] $bias $blocks $codes]
    set block [lindex $blocks 0]
    near [model_fit::period $fitted 1.62 0 8] [expr {1e-3 / [dict get $block f_block_khz]}] 1e-9
} -result 1

test fit-no-code {a missing code run fails} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] $bias $blocks [dict remove $codes 15]
} -returnCodes error -match glob -result {*no block run at code 15*}

test fit-no-point {block runs without the point's temperature fail} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] $bias [lreplace $blocks 1 1] $codes
} -returnCodes error -match glob -result {*0 block runs at the point's temperature*}

test fit-no-bias-row {a missing bias row fails} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] [lrange $bias 0 end-1] $blocks $codes
} -returnCodes error -match glob -result {*0 bias rows at 27 C, 1.8 V, code 15*}

test fit-flat-bank {a bank that does not grow with the code fails} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    set flat {}
    foreach row $bias {
        if {[dict get $row code] == 15} { set row [dict replace $row ichg 1e-7 idis 1e-7] }
        if {[dict get $row code] == 0}  { set row [dict replace $row ichg 1.2e-7 idis 1.2e-7] }
        lappend flat $row
    }
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] $flat $blocks $codes
} -returnCodes error -match glob -result {*does not grow*}

test fit-negative-delay {a block period shorter than the ramp term fails} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    set fast {}
    foreach block $blocks { lappend fast [dict replace $block f_block_khz 1000.0] }
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] $bias $fast $codes
} -returnCodes error -match glob -result {*exceeds the block period*}

test fit-bad-duty {a duty outside 0 to 1 fails} -body {
    lassign [synthetic $known 27 1.8] bias blocks codes
    set bad {}
    foreach block $blocks { lappend bad [dict replace $block duty 1.2] }
    model_fit::fit {temp 27 vdd 1.8} [dict get $known ct] $bias $bad $codes
} -returnCodes error -match glob -result {*duty*}

# --------------------------------------------------------------------------
# Worst miss and error
# --------------------------------------------------------------------------
test miss-first {the worst run is found when it comes first} -body {
    set period [model_fit::period $known 1.8 27 8]
    set runs [list [list 27 8 [expr {1e-3 / ($period * 1.05)}]] \
                   [list 70 8 [expr {1e-3 / ($period * 1.01)}]]]
    lassign [model_fit::worst_miss $known 1.8 $runs] miss temp code
    list [expr {round($miss * 10)}] $temp $code
} -result {48 27 8}

test miss-last {the worst run is found when it comes last} -body {
    set period [model_fit::period $known 1.8 27 0]
    set runs [list [list 27 0 [expr {1e-3 / ($period * 0.99)}]] \
                   [list 27 0 [expr {1e-3 / ($period * 0.95)}]]]
    lassign [model_fit::worst_miss $known 1.8 $runs] miss temp code
    list [expr {round($miss * 10)}] $temp $code
} -result {53 27 0}

test miss-none {no runs fail} -body {
    model_fit::worst_miss $known 1.8 {}
} -returnCodes error -match glob -result {*no block runs*}

test error-above {a model 3 kHz high reads 3 %} -body {
    near [model_fit::error_pct 103.0 100.0] 3.0 1e-12
} -result 1

test error-below {a model below the transistors reads as a magnitude} -body {
    near [model_fit::error_pct 98.0 100.0] 2.0 1e-12
} -result 1

test error-zero {no transistor frequency fails} -body {
    model_fit::error_pct 100.0 0
} -returnCodes error -match glob -result {*not a positive number*}

test error-garbled {a garbled frequency fails} -body {
    model_fit::error_pct nan 100.0
} -returnCodes error -match glob -result {*not a positive number*}

# --------------------------------------------------------------------------
# Ct from a netlist
# --------------------------------------------------------------------------
test ct-known {plates and capacitors on ct in the core only} -body {
    set found [model_fit::netlist_ct [file join $cases model_ct.spice] sevclk_core ct]
    list [lsort [dict get $found plates]] [near [dict get $found wiring] 3.525e-13 1e-9]
} -result {{{12 10} {19.5 19.5} {19.5 19.5} {19.5 19.5}} 1}

test ct-missing {a missing netlist fails} -body {
    model_fit::netlist_ct [file join $cases no_such_netlist.spice] sevclk_core ct
} -returnCodes error -match glob -result {*cannot read*}

test ct-no-subckt {a netlist without the core fails} -body {
    model_fit::netlist_ct [file join $cases model_ct_no_core.spice] sevclk_core ct
} -returnCodes error -match glob -result {*no subcircuit sevclk_core*}

test ct-garbled {a plate without a usable size fails} -body {
    model_fit::netlist_ct [file join $cases model_ct_garbled.spice] sevclk_core ct
} -returnCodes error -match glob -result {*no usable w, l or m*}

test ct-no-plate {a core without a plate on ct fails} -body {
    model_fit::netlist_ct [file join $cases model_ct_no_plate.spice] sevclk_core ct
} -returnCodes error -match glob -result {*no MIM plate on ct*}

test number-suffix {SPICE scale suffixes} -body {
    set values {}
    foreach {text expected} {1.5f 1.5e-15 2meg 2e6 3m 3e-3 0.5fF 5e-16 4e-13 4e-13 7 7} {
        lappend values [near [model_fit::spice_number $text] $expected 1e-12]
    }
    return $values
} -result {1 1 1 1 1 1}

test number-garbled {a word is no SPICE number} -body {
    model_fit::spice_number abc
} -returnCodes error -match glob -result {*not a SPICE number*}

# --------------------------------------------------------------------------
# Bias rows
# --------------------------------------------------------------------------
test bias-read {rows of the bias deck are read} -body {
    set path [file join [makeDirectory model_fit] bias.log]
    set handle [open $path w]
    puts $handle "Doing analysis at TEMP = 27.000000"
    puts $handle "bias 27 1.8 8 1.52E-07 1.55E-07 8.50E-08 0.6477 60"
    puts $handle "bias 27 1.8 0 1.16E-07 1.19E-07 4.93E-08 0.6477 70"
    close $handle
    set rows [model_fit::read_bias $path]
    set row [model_fit::bias_at $rows 27 1.8 0]
    list [llength $rows] [dict get $row ichg] [dict get $row vref] [dict get $row t_read_us]
} -result {2 1.16E-07 0.6477 70}

test bias-garbled {a row with a word for a number fails} -body {
    model_fit::read_bias [file join $cases model_bias_garbled.log]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test bias-short {a row with a missing field fails} -body {
    model_fit::read_bias [file join $cases model_bias_short.log]
} -returnCodes error -match glob -result {*8 fields, not 9*}

test bias-none {a log without rows fails} -body {
    model_fit::read_bias [file join $cases model_bias_none.log]
} -returnCodes error -match glob -result {*no bias rows*}

test bias-missing {a missing log fails} -body {
    model_fit::read_bias [file join $cases no_such.log]
} -returnCodes error -match glob -result {*cannot read*}

# --------------------------------------------------------------------------
# Parameter file and the model itself
# --------------------------------------------------------------------------
test params-text {every name once, in the model's order, after the comments} -body {
    set text [model_fit::params_text $known {"first line" "second line"}]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+)\s+(\S+)$} $line -> name value]} { lappend names $name }
    }
    list [lrange [split $text \n] 0 2] [llength $names] [lindex $names 0] [lindex $names end]
} -result {{{# first line} {# second line} {}} 14 ct t_first}

test params-missing {a missing parameter fails} -body {
    model_fit::params_text [dict remove $known td_exp] {}
} -returnCodes error -match glob -result {*no value for td_exp*}

test params-garbled {a parameter that is no number fails} -body {
    model_fit::params_text [dict replace $known ct nan] {}
} -returnCodes error -match glob -result {*ct 'nan' is not a number*}

# The fit inverts the model's law, so the law here must be the model's own
test model-agrees {the model in Icarus runs at the fit's period} -body {
    set work [makeDirectory model_fit]
    set params [file join $work known.par]
    set handle [open $params w]
    puts -nonewline $handle [model_fit::params_text $known {}]
    close $handle
    set image [file join $work model_tb.vvp]
    exec iverilog -g2012 "-DMODEL_PARAMS=\"$params\"" -o $image \
        [file join $root benches model_tb.sv] [file join $root model sevclk_model.sv]
    set output [exec vvp -n $image +vdd=1.62 +temp=0 +code=3]
    regexp -line {^f_model_khz = (\S+)$} $output -> frequency
    near $frequency [expr {1e-3 / [model_fit::period $known 1.62 0 3]}] 1e-5
} -result 1

cleanupTests
