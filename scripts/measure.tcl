# ==========================================================================
# measure.tcl              waveform and trim measurements for the benches
# ==========================================================================

namespace eval measure {}

# A finite number: Tcl's own test lets NaN and Inf through
proc measure::is_number {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {$value == $value && abs($value) < Inf}} finite]} { return 0 }
    return $finite
}

# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------
# Table written by ngspice wrdata with wr_singlescale and wr_vecnames: one
# header line, then rows of numbers. Returns a dict of column lists.
proc measure::read_table {path names} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "measure: $path has no column $name"
        }
        lappend index $column
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "measure: $path line $row has [llength $fields] fields, not [llength $header]"
        }
        foreach name $names column $index {
            set value [lindex $fields $column]
            if {![measure::is_number $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Figures printed as 'name = number' in a run log
proc measure::read_figures {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![measure::is_number $value]} {
                error "measure: $path: $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# --------------------------------------------------------------------------
# Edges
# --------------------------------------------------------------------------
# Times where values cross level in the given direction, linearly interpolated
proc measure::crossings {times values level edge} {
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set result {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            if {$edge eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
                lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Median spacing of successive edges
proc measure::period {edges} {
    if {[llength $edges] < 3} {
        error "measure: fewer than three edges, no period"
    }
    set spacings {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend spacings [expr {$later - $earlier}]
    }
    set spacings [lsort -real $spacings]
    return [lindex $spacings [expr {[llength $spacings] / 2}]]
}

# First edge at or after a time, or an error
proc measure::first_after {edges time} {
    foreach edge $edges {
        if {$edge >= $time} { return $edge }
    }
    error "measure: no edge after $time"
}

# Number of edges in [from, to)
proc measure::count_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge >= $from && $edge < $to} { incr count }
    }
    return $count
}

# Time average of values over [from, to], trapezoidal on the sample points
proc measure::average {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set end   [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / double($time - $previous_time)}]
            set v_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set v_end   [expr {$previous_value + $slope * ($end - $previous_time)}]
            set area [expr {$area + 0.5 * ($v_start + $v_end) * ($end - $start)}]
            set span [expr {$span + $end - $start}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {$span <= 0 || $span < 0.999 * ($to - $from)} {
        error [format "measure: samples do not cover %g to %g" $from $to]
    }
    return [expr {$area / $span}]
}

# --------------------------------------------------------------------------
# Gated pulses
# --------------------------------------------------------------------------
# Widths of every gated pulse: each high pulse from a rise to the next fall,
# and each low pulse between two high pulses of one burst. A gap longer
# than 1.5 periods ends a burst and is no pulse.
proc measure::gated_pulses {rises falls period} {
    set widths {}
    foreach rise $rises {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} { set fall $candidate; break }
        }
        if {$fall eq {}} {
            error "measure: gated pulse at $rise never falls"
        }
        lappend widths [expr {$fall - $rise}]
    }
    foreach fall $falls {
        foreach rise $rises {
            if {$rise > $fall} {
                if {$rise - $fall < 1.5 * $period} {
                    lappend widths [expr {$rise - $fall}]
                }
                break
            }
        }
    }
    return $widths
}

# Shortest pulse as a share of the period, in percent
proc measure::pulse_min_pct {widths period} {
    if {[llength $widths] == 0} {
        error "measure: no gated pulse"
    }
    set shortest [lindex [lsort -real $widths] 0]
    return [expr {100.0 * $shortest / $period}]
}

# --------------------------------------------------------------------------
# Trim
# --------------------------------------------------------------------------
# Sixteen positive numbers, one a trim code
proc measure::check_codes {values what whats} {
    if {[llength $values] != 16} {
        error "measure: [llength $values] $whats, not 16"
    }
    foreach value $values {
        if {![measure::is_number $value] || $value <= 0} {
            error "measure: $what '$value' is not a positive number"
        }
    }
}

# From the 16 code frequencies: the code nearest the target, its frequency,
# the largest adjacent step and both ranges, as shares of f(code 8)
proc measure::trim_figures {frequencies target} {
    measure::check_codes $frequencies "trim frequency" "trim frequencies"
    set centre [lindex $frequencies 8]
    set best_code 0
    set best_error Inf
    set step_max 0.0
    for {set code 0} {$code < 16} {incr code} {
        set frequency [lindex $frequencies $code]
        set error [expr {abs($frequency - $target)}]
        if {$error < $best_error} {
            set best_error $error
            set best_code $code
        }
        if {$code > 0} {
            set step [expr {abs($frequency - [lindex $frequencies $code-1]) / $centre * 100.0}]
            if {$step > $step_max} { set step_max $step }
        }
    }
    return [dict create \
        trim_code      $best_code \
        f_trim_khz     [lindex $frequencies $best_code] \
        step_max_pct   $step_max \
        range_dn_pct   [expr {($centre - [lindex $frequencies 0]) / $centre * 100.0}] \
        range_up_pct   [expr {([lindex $frequencies 15] - $centre) / $centre * 100.0}]]
}

# Part of the period that does not scale with the bank: T = a/N + b with
# N = offset + code, fitted through codes 0 and 15 and checked at code 8.
# Returns b and the fit's miss at code 8, both as shares of T(code 8).
proc measure::untracked {frequencies offset} {
    if {[llength $frequencies] != 16} {
        error "measure: [llength $frequencies] trim frequencies, not 16"
    }
    foreach code {0 8 15} {
        set frequency [lindex $frequencies $code]
        if {![measure::is_number $frequency] || $frequency <= 0} {
            error "measure: trim frequency '$frequency' is not a positive number"
        }
        set period($code) [expr {1.0 / $frequency}]
        set inverse($code) [expr {1.0 / ($offset + $code)}]
    }
    set a [expr {($period(0) - $period(15)) / ($inverse(0) - $inverse(15))}]
    set b [expr {$period(0) - $a * $inverse(0)}]
    set predicted [expr {$a * $inverse(8) + $b}]
    return [dict create \
        untracked_pct          [expr {100.0 * $b / $period(8)}] \
        untracked_residual_pct [expr {100.0 * ($period(8) - $predicted) / $period(8)}]]
}

# --------------------------------------------------------------------------
# Mismatch
# --------------------------------------------------------------------------
# Mean, sample standard deviation and their ratio
proc measure::spread {values} {
    if {[llength $values] < 2} {
        error "measure: [llength $values] values, at least two needed for a spread"
    }
    foreach value $values {
        if {![measure::is_number $value]} {
            error "measure: '$value' is not a number"
        }
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        error "measure: the mean is zero, no relative spread"
    }
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    return [dict create mean $mean sigma $sigma sigma_over_mean [expr {$sigma / abs($mean)}]]
}

# --------------------------------------------------------------------------
# Trim steps under mismatch
# --------------------------------------------------------------------------
# The 16 values printed as PREFIX_0 to PREFIX_15, in code order
proc measure::code_values {figures prefix} {
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        set name ${prefix}_$code
        if {![dict exists $figures $name]} {
            error "measure: no $name"
        }
        set value [dict get $figures $name]
        if {![measure::is_number $value] || $value <= 0} {
            error "measure: $name = '$value' is not a positive number"
        }
        lappend values $value
    }
    return $values
}

# Steps between adjacent codes as shares of the value at code 8, in percent;
# element k - 1 is the step from code k - 1 to code k
proc measure::code_steps {values} {
    measure::check_codes $values "code value" "code values"
    set centre [lindex $values 8]
    set steps {}
    foreach lower [lrange $values 0 end-1] upper [lrange $values 1 end] {
        lappend steps [expr {100.0 * ($upper - $lower) / $centre}]
    }
    return $steps
}

# Largest step by size, with its sign
proc measure::step_max {steps} {
    if {[llength $steps] == 0} {
        error "measure: no steps"
    }
    set largest [lindex $steps 0]
    foreach step $steps {
        if {![measure::is_number $step]} {
            error "measure: step '$step' is not a number"
        }
        if {abs($step) > abs($largest)} { set largest $step }
    }
    return $largest
}

# Mean, sigma, largest value and count above limit over the samples
proc measure::sample_statistics {values limit} {
    set spread [measure::spread $values]
    set worst [lindex $values 0]
    set over 0
    foreach value $values {
        if {$value > $worst} { set worst $value }
        if {$value > $limit} { incr over }
    }
    return [dict create mean [dict get $spread mean] sigma [dict get $spread sigma] \
        worst $worst over $over]
}

# --------------------------------------------------------------------------
# Loop gain
# --------------------------------------------------------------------------
# Complex numbers are {re im} pairs
proc measure::complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complex_inv {a} {
    lassign $a ar ai
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0} {
        error "measure: division by a complex zero"
    }
    list [expr {$ar / $norm}] [expr {-$ai / $norm}]
}

# Tian's loop gain at a break from a voltage injection in series (current
# Iv through the probe, voltage Vv on the load side) and a current injection
# on the load side (Ii, Vi):
#   T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii))
proc measure::tian_loop {iv vv ii vi} {
    set count [llength $iv]
    if {[llength $vv] != $count || [llength $ii] != $count || [llength $vi] != $count} {
        error "measure: the four probe responses differ in length"
    }
    foreach {name first second} [list voltage $iv $vv current $ii $vi] {
        set applied 0
        foreach value [concat {*}$first {*}$second] {
            if {[measure::is_number $value] && $value != 0} { set applied 1; break }
        }
        if {!$applied} {
            error "measure: the $name injection reads zero at every frequency, so it was not applied"
        }
    }
    set loop {}
    foreach a $iv b $vv c $ii d $vi {
        foreach value [list {*}$a {*}$b {*}$c {*}$d] {
            if {![measure::is_number $value]} {
                error "measure: probe response '$value' is not a number"
            }
        }
        set cross [measure::complex_add [measure::complex_mul $a $d] \
            [measure::complex_mul {-1 0} [measure::complex_mul $b $c]]]
        set sum [measure::complex_add [measure::complex_mul {2 0} $cross] \
            [measure::complex_add $b $c]]
        set denominator [measure::complex_add {1 0} \
            [measure::complex_mul {-1 0} [measure::complex_inv $sum]]]
        lappend loop [measure::complex_mul {-1 0} [measure::complex_inv $denominator]]
    }
    return $loop
}

# Phase margin, unity-gain frequency and low-frequency gain of a loop gain
# given at rising frequencies. The loop must be negative feedback at the
# first frequency (phase within 45 degrees of zero) and fall through 0 dB;
# the last such fall sets the margin.
proc measure::loop_margin {frequencies loop} {
    if {[llength $frequencies] != [llength $loop]} {
        error "measure: frequencies and loop gain differ in length"
    }
    if {[llength $frequencies] < 3} {
        error "measure: fewer than three frequencies"
    }
    set gains {}
    set phases {}
    set previous_frequency 0
    foreach frequency $frequencies value $loop {
        if {![measure::is_number $frequency] || $frequency <= $previous_frequency} {
            error "measure: frequency '$frequency' is not a positive number above the one before"
        }
        set previous_frequency $frequency
        lassign $value re im
        if {![measure::is_number $re] || ![measure::is_number $im] || ($re == 0 && $im == 0)} {
            error "measure: loop gain '$value' is not a non-zero complex number"
        }
        lappend gains [expr {10.0 * log10($re * $re + $im * $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {[llength $phases] > 0} {
            set last [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
        }
        lappend phases $phase
    }
    if {abs([lindex $phases 0]) > 45.0} {
        error [format "measure: loop phase %.1f deg at the first frequency, not negative feedback" \
            [lindex $phases 0]]
    }
    if {[lindex $gains end] >= 0} {
        error "measure: loop gain still at or above 0 dB at the last frequency"
    }
    set crossing -1
    for {set k 0} {$k < [llength $gains] - 1} {incr k} {
        if {[lindex $gains $k] >= 0 && [lindex $gains $k+1] < 0} { set crossing $k }
    }
    if {$crossing < 0} {
        error "measure: loop gain never falls through 0 dB"
    }
    set g0 [lindex $gains $crossing]
    set g1 [lindex $gains $crossing+1]
    set fraction [expr {$g0 / ($g0 - $g1)}]
    set f0 [lindex $frequencies $crossing]
    set f1 [lindex $frequencies $crossing+1]
    set unity [expr {$f0 * pow($f1 / double($f0), $fraction)}]
    set p0 [lindex $phases $crossing]
    set p1 [lindex $phases $crossing+1]
    set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
    return [dict create pm_deg [expr {180.0 + $phase}] ugf_hz $unity dc_gain_db [lindex $gains 0]]
}

# Lowest of a list of numbers
proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set result {}
    foreach value $values {
        if {![measure::is_number $value]} {
            error "measure: '$value' is not a number"
        }
        if {$result eq {} || $value < $result} { set result $value }
    }
    return $result
}
