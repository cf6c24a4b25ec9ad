# ==========================================================================
# model_fit.tcl            model parameters from the block runs
# ==========================================================================

namespace eval model_fit {
    variable kelvin    273.15
    variable temp_ref  27.0
    variable vdd_ref   1.8
    variable order {ct iu_ref iu_tc iu_kv units_fixed dvh_ref dvh_tc td_ref td_exp
                    tail_fixed td_tc duty t_ready t_first}
}

# A finite number: Tcl's own test lets NaN and Inf through
proc model_fit::is_number {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {$value == $value && abs($value) < Inf}} finite]} { return 0 }
    return $finite
}

proc model_fit::positive {name value} {
    if {![model_fit::is_number $value] || $value <= 0} {
        error "model_fit: $name '$value' is not a positive number"
    }
    return $value
}

# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------
# Rows 'bias TEMP VDD CODE ICHG IDIS ITAIL VREF T_READ_US' of the bias deck's log
proc model_fit::read_bias {path} {
    if {![file readable $path]} {
        error "model_fit: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^bias\s} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "model_fit: $path line $number has [llength $fields] fields, not 9"
        }
        foreach value [lrange $fields 1 end] {
            if {![model_fit::is_number $value]} {
                error "model_fit: $path line $number: '$value' is not a number"
            }
        }
        lassign $fields - temp vdd code ichg idis itail vref t_read_us
        lappend rows [dict create temp $temp vdd $vdd code $code \
            ichg $ichg idis $idis itail $itail vref $vref t_read_us $t_read_us]
    }
    if {[llength $rows] == 0} {
        error "model_fit: $path holds no bias rows"
    }
    return $rows
}

# The one bias row at a point, or an error
proc model_fit::bias_at {rows temp vdd code} {
    set found {}
    foreach row $rows {
        if {abs([dict get $row temp] - $temp) < 1e-6 && abs([dict get $row vdd] - $vdd) < 1e-6
                && [dict get $row code] == $code} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "model_fit: [llength $found] bias rows at $temp C, $vdd V, code $code, not one"
    }
    return [lindex $found 0]
}

# Timing capacitor from an extracted netlist: the kit's MIM plates with one
# terminal on the net, and every plain capacitor that touches it. Returns
# the plate sizes (w l, one pair a plate) and the sum of the others in F.
proc model_fit::netlist_ct {path subckt net} {
    if {![file readable $path]} {
        error "model_fit: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set seen 0
    set plates {}
    set wiring 0.0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} { continue }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $subckt]}]
            if {$inside} { set seen 1 }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} { continue }
        set target [string tolower $net]
        if {[string index $first 0] eq "x" && [lsearch -exact $fields sky130_fd_pr__cap_mim_m3_1] == 3} {
            if {[lindex $fields 1] ne $target && [lindex $fields 2] ne $target} { continue }
            set w {}
            set l {}
            set copies 1
            foreach field [lrange $fields 4 end] {
                if {[regexp {^w=(.+)$} $field -> value]} { set w $value }
                if {[regexp {^l=(.+)$} $field -> value]} { set l $value }
                if {[regexp {^m=(.+)$} $field -> value]} { set copies $value }
            }
            if {![model_fit::is_number $w] || ![model_fit::is_number $l]
                    || ![string is integer -strict $copies] || $copies < 1} {
                error "model_fit: $path: plate '$line' has no usable w, l or m"
            }
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend plates [list $w $l]
            }
        } elseif {[string index $first 0] eq "c" && [llength $fields] >= 4} {
            if {[lindex $fields 1] ne $target && [lindex $fields 2] ne $target} { continue }
            if {[lindex $fields 1] eq [lindex $fields 2]} { continue }
            set value [model_fit::spice_number [lindex $fields 3]]
            set wiring [expr {$wiring + $value}]
        }
    }
    if {!$seen} {
        error "model_fit: $path has no subcircuit $subckt"
    }
    if {[llength $plates] == 0} {
        error "model_fit: $path: no MIM plate on $net in $subckt"
    }
    return [dict create plates $plates wiring $wiring]
}

# A SPICE number with an optional scale suffix
proc model_fit::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "model_fit: '$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {name factor} $scales {
        if {[string match $name* $suffix] && $suffix ne ""} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# --------------------------------------------------------------------------
# Laws
# --------------------------------------------------------------------------
proc model_fit::ptat {temp} {
    variable kelvin
    variable temp_ref
    expr {($temp + $kelvin) / ($temp_ref + $kelvin)}
}

# Least-squares line y = a + b (x - x0)
proc model_fit::line {xs ys x0} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "model_fit: a line needs two or more points of x and y"
    }
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x - $x0}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $x0 - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "model_fit: a line needs two distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $slope * $mean_x}] $slope]
}

proc model_fit::harmonic {a b} {
    model_fit::positive "current" $a
    model_fit::positive "current" $b
    expr {2.0 / (1.0 / $a + 1.0 / $b)}
}

# Period of the model: T = 2 Ct dVH / Itune + 4 td
proc model_fit::period {params vdd temp code} {
    variable temp_ref
    variable vdd_ref
    dict with params {}
    set unit [expr {$iu_ref * [model_fit::ptat $temp] * (1.0 + $iu_tc * ($temp - $temp_ref))
                    * (1.0 + $iu_kv * ($vdd - $vdd_ref))}]
    set itune [expr {($units_fixed + $code) * $unit}]
    set window [expr {$dvh_ref * [model_fit::ptat $temp] * (1.0 + $dvh_tc * ($temp - $temp_ref))}]
    set delay [expr {$td_ref * (($tail_fixed + 8.0) / ($tail_fixed + $code)) ** $td_exp
                     * (1.0 + $td_tc * ($temp - $temp_ref))}]
    expr {2.0 * $ct * $window / $itune + 4.0 * $delay}
}

# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------
# Inputs, all at the corner's process:
#   point   {temp T vdd V}, the corner's own point
#   ct      timing capacitor in F
#   bias    rows of read_bias: code 8 at three or more temperatures and
#           supplies, codes 0 and 15 at the point
#   blocks  list of {temp T f_block_khz F window_mv W duty D t_ready_us R
#           t_first_us S}, code 8 at the point's supply, one at the point
#   codes   dict code -> f_block_khz at the point, codes 0 and 15
# The fit is exact at the point at code 8. The slopes in temperature and
# supply are least-squares lines through every run.
proc model_fit::fit {point ct bias blocks codes} {
    variable temp_ref
    variable vdd_ref
    set temp [dict get $point temp]
    set vdd  [dict get $point vdd]
    model_fit::positive "Ct" $ct

    # bank: units of the fixed part and of the comparator tail
    foreach code {0 8 15} {
        set row [model_fit::bias_at $bias $temp $vdd $code]
        set itune($code) [model_fit::harmonic [dict get $row ichg] [dict get $row idis]]
        set itail($code) [model_fit::positive "ITAIL" [dict get $row itail]]
    }
    set step [expr {($itune(15) - $itune(0)) / 15.0}]
    set tail_step [expr {($itail(15) - $itail(0)) / 15.0}]
    if {$step <= 0 || $tail_step <= 0} {
        error "model_fit: the bank does not grow with the code"
    }
    set units_fixed [expr {$itune(0) / $step}]
    set tail_fixed  [expr {$itail(0) / $tail_step}]

    # unit current over temperature (at the point's supply) and supply
    # (at the point's temperature), taken from code 8
    set temps {}
    set ratios {}
    set vdds {}
    set units {}
    foreach row $bias {
        if {[dict get $row code] != 8} { continue }
        set unit [expr {[model_fit::harmonic [dict get $row ichg] [dict get $row idis]]
                        / ($units_fixed + 8.0)}]
        if {abs([dict get $row vdd] - $vdd) < 1e-6} {
            lappend temps [dict get $row temp]
            lappend ratios [expr {$unit / [model_fit::ptat [dict get $row temp]]}]
        }
        if {abs([dict get $row temp] - $temp) < 1e-6} {
            lappend vdds [dict get $row vdd]
            lappend units $unit
        }
    }
    lassign [model_fit::line $temps $ratios $temp_ref] base slope
    set iu_tc [expr {$slope / $base}]
    lassign [model_fit::line $vdds $units $vdd_ref] base slope
    set iu_kv [expr {$slope / $base}]
    set unit_point [expr {$itune(8) / ($units_fixed + 8.0)}]
    set iu_ref [expr {$unit_point / ([model_fit::ptat $temp] * (1.0 + $iu_tc * ($temp - $temp_ref))
                                     * (1.0 + $iu_kv * ($vdd - $vdd_ref)))}]

    # window over temperature, anchored at the point
    set temps {}
    set ratios {}
    set at_point {}
    foreach block $blocks {
        set block_temp [dict get $block temp]
        lappend temps $block_temp
        lappend ratios [expr {[model_fit::positive "window" [dict get $block window_mv]] * 1e-3
                              / [model_fit::ptat $block_temp]}]
        if {abs($block_temp - $temp) < 1e-6} { lappend at_point $block }
    }
    if {[llength $at_point] != 1} {
        error "model_fit: [llength $at_point] block runs at the point's temperature, not one"
    }
    set here [lindex $at_point 0]
    lassign [model_fit::line $temps $ratios $temp_ref] base slope
    set dvh_tc [expr {$slope / $base}]
    set dvh_ref [expr {[dict get $here window_mv] * 1e-3
                       / ([model_fit::ptat $temp] * (1.0 + $dvh_tc * ($temp - $temp_ref)))}]

    set params [dict create ct $ct iu_ref $iu_ref iu_tc $iu_tc iu_kv $iu_kv \
        units_fixed $units_fixed dvh_ref $dvh_ref dvh_tc $dvh_tc \
        td_ref 0.0 td_exp 0.0 tail_fixed $tail_fixed td_tc 0.0 \
        duty [dict get $here duty] \
        t_ready [expr {[model_fit::positive "t_ready" [dict get $here t_ready_us]] * 1e-6}] \
        t_first [expr {[model_fit::positive "t_first" [dict get $here t_first_us]] * 1e-6}]]
    if {!([dict get $params duty] > 0 && [dict get $params duty] < 1)} {
        error "model_fit: duty '[dict get $params duty]' does not lie between 0 and 1"
    }

    # Delay: the part of each block period that the ramp term leaves, so
    # that the period law holds on the blocks' own periods
    set temps {}
    set delays {}
    foreach block $blocks {
        set block_temp [dict get $block temp]
        set ramp [model_fit::period $params $vdd $block_temp 8]
        set block_period [expr {1e-3 / [model_fit::positive "f_block_khz" [dict get $block f_block_khz]]}]
        lappend temps $block_temp
        lappend delays [expr {($block_period - $ramp) / 4.0}]
    }
    set delay_point [expr {(1e-3 / [dict get $here f_block_khz] - [model_fit::period $params $vdd $temp 8]) / 4.0}]
    if {$delay_point <= 0} {
        error "model_fit: the ramp term alone exceeds the block period at code 8"
    }
    lassign [model_fit::line $temps $delays $temp_ref] base slope
    set td_tc [expr {$slope / $base}]
    set td_ref [expr {$delay_point / (1.0 + $td_tc * ($temp - $temp_ref))}]
    dict set params td_tc $td_tc
    dict set params td_ref $td_ref

    # delay law over the code, through code 8 in log space
    set sum_xy 0.0
    set sum_xx 0.0
    set ramp_only [dict replace $params td_ref 0.0]
    foreach code {0 15} {
        if {![dict exists $codes $code]} {
            error "model_fit: no block run at code $code"
        }
        set block_period [expr {1e-3 / [model_fit::positive "f_block_khz" [dict get $codes $code]]}]
        set delay [expr {($block_period - [model_fit::period $ramp_only $vdd $temp $code]) / 4.0}]
        if {$delay <= 0} {
            error "model_fit: the ramp term alone exceeds the block period at code $code"
        }
        set x [expr {log(($tail_fixed + 8.0) / ($tail_fixed + $code))}]
        set y [expr {log($delay / $delay_point)}]
        set sum_xy [expr {$sum_xy + $x * $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    dict set params td_exp [expr {$sum_xy / $sum_xx}]
    return $params
}

# Largest miss of the model's period against the block runs, in percent of
# the block period, with the run it belongs to
proc model_fit::worst_miss {params vdd runs} {
    if {[llength $runs] == 0} {
        error "model_fit: no block runs to compare"
    }
    set worst -1.0
    set where {}
    foreach run $runs {
        lassign $run temp code f_block_khz
        set block_period [expr {1e-3 / [model_fit::positive "f_block_khz" $f_block_khz]}]
        set miss [expr {100.0 * abs([model_fit::period $params $vdd $temp $code] - $block_period)
                        / $block_period}]
        if {$miss > $worst} {
            set worst $miss
            set where [list $temp $code]
        }
    }
    return [list $worst {*}$where]
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------
# Text of a parameter file: comment lines, then one 'name value' a line
proc model_fit::params_text {params comments} {
    variable order
    set text ""
    foreach comment $comments {
        append text "# $comment\n"
    }
    append text "\n"
    foreach name $order {
        if {![dict exists $params $name]} {
            error "model_fit: no value for $name"
        }
        set value [dict get $params $name]
        if {![model_fit::is_number $value]} {
            error "model_fit: $name '$value' is not a number"
        }
        append text [format "%-13s %.6e\n" $name $value]
    }
    return $text
}

# Model against transistors, as a magnitude in percent
proc model_fit::error_pct {f_model f_transistor} {
    model_fit::positive "model frequency" $f_model
    model_fit::positive "transistor frequency" $f_transistor
    expr {100.0 * abs($f_model - $f_transistor) / $f_transistor}
}
