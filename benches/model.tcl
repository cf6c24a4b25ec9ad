# ==========================================================================
# model.tcl                model bench: block runs, fit, model, transistors
# ==========================================================================
set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]

proc fail {message} {
    puts stderr "ERROR: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS
              SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set dir     $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set temp    $env(SIGNOFF_TEMP)
set pdk     $env(PDK_ROOT)

# the temperatures and supplies of the fit; the corner's point is among them
set temps {0 27 70}
set vdds  {1.62 1.8 1.98}
if {[lsearch -real $temps $temp] < 0 || [lsearch -real $vdds $vdd] < 0} {
    fail "the corner's point ($temp C, $vdd V) is not on the fit's grid"
}

# --------------------------------------------------------------------------
# Deck runs
# --------------------------------------------------------------------------
# Fills a template from benches/, runs it in the bench's folder and returns
# the path of its log. A non-zero exit or an ERROR line fails the bench.
proc run_deck {name template values} {
    global root dir pdk env
    set handle [open [file join $root benches $template] r]
    set text [read $handle]
    close $handle
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                  @ROOT@ $root @PDK_ROOT@ $pdk]
    foreach {key value} $values { lappend map @$key@ $value }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text unfilled]} {
        fail "$template: $unfilled is not filled"
    }
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    set start [clock milliseconds]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2>&1"}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts stderr [format "%-16s %6.1f s" $name $seconds]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status || [regexp -line {^ERROR: .*$} $output message]} {
        if {![info exists message]} { set message "ngspice failed" }
        fail "$name: $message (see $log)"
    }
    return $log
}

# Named figures of a deck's log, each of which must be there
proc deck_figures {log names} {
    if {[catch {measure::read_figures $log} figures]} {
        fail $figures
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "[file tail $log] has no figure $name"
        }
    }
    return $figures
}

proc bits {code} {
    list B3 [expr {($code >> 3) & 1}] B2 [expr {($code >> 2) & 1}] \
         B1 [expr {($code >> 1) & 1}] B0 [expr {$code & 1}]
}

# --------------------------------------------------------------------------
# Ct from the netlist
# --------------------------------------------------------------------------
if {[catch {model_fit::netlist_ct $env(SIGNOFF_NETLIST) sevclk_core ct} found]} {
    fail $found
}
set ct [dict get $found wiring]
set sizes [lsort -unique [dict get $found plates]]
set index 0
foreach size $sizes {
    lassign $size w l
    set log [run_deck cap$index model_cap.sp [list W $w L $l]]
    set plate [dict get [deck_figures $log plate_f] plate_f]
    set count [llength [lsearch -all -exact [dict get $found plates] $size]]
    set ct [expr {$ct + $count * $plate}]
    incr index
}

# --------------------------------------------------------------------------
# Bank currents
# --------------------------------------------------------------------------
set log [run_deck bias model_bias.sp [list TEMPS $temps VDDS $vdds CORNER_TEMP $temp CORNER_VDD $vdd]]
if {[catch {model_fit::read_bias $log} bias]} {
    fail $bias
}

# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------
# Each starts measuring where the bias run of its point had already settled,
# 10 us before the bias run's reading, and not before 40 us.
set blocks {}
set runs {}
foreach block_temp $temps {
    if {[catch {model_fit::bias_at $bias $block_temp $vdd 8} row]} {
        fail $row
    }
    set start [format %.4f [expr {[dict get $row vref] - 0.03}]]
    set log [run_deck block_t$block_temp model_block.sp \
        [list {*}[bits 8] TAIL_UNITS 28 TEMP $block_temp FIX_START $start \
              T_START [expr {max(40, [dict get $row t_read_us] - 10)}]]]
    set figures [deck_figures $log {f_block_khz window_mv td_ns duty t_ready_us t_first_us
                                    ichg_na idis_na}]
    dict set figures temp $block_temp
    lappend blocks $figures
    lappend runs [list $block_temp 8 [dict get $figures f_block_khz]]
    if {$block_temp == $temp} { set here $figures }
}
set codes [dict create]
foreach code {0 15} {
    if {[catch {model_fit::bias_at $bias $temp $vdd $code} row]} {
        fail $row
    }
    set log [run_deck block_code$code model_code.sp [list {*}[bits $code] TEMP $temp \
        T_START [expr {max(40, [dict get $row t_read_us] - 10)}]]]
    set figures [deck_figures $log {f_block_khz duty ichg_na idis_na}]
    dict set codes $code [dict get $figures f_block_khz]
    lappend runs [list $temp $code [dict get $figures f_block_khz]]
}

# --------------------------------------------------------------------------
# Fit and parameter file
# --------------------------------------------------------------------------
if {[catch {model_fit::fit [dict create temp $temp vdd $vdd] $ct $bias $blocks $codes} params]} {
    fail $params
}
if {[catch {model_fit::worst_miss $params $vdd $runs} worst]} {
    fail $worst
}
if {[catch {exec git -C $root describe --always --dirty} revision]} {
    set revision "no git revision"
}
set comments [list \
    "Generated by benches/model.tcl, the model bench of signoff/sevclk.toml." \
    "Fitted from its block runs at corner $corner ($env(SIGNOFF_PROCESS), $vdd V, $temp C)," \
    "source revision $revision. Do not edit by hand."]
set params_file [file join $dir sevclk_$corner.par]
if {[catch {model_fit::params_text $params $comments} text]} {
    fail $text
}
set handle [open $params_file w]
puts -nonewline $handle $text
close $handle

# --------------------------------------------------------------------------
# Model in Icarus at the corner's point
# --------------------------------------------------------------------------
set image [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 "-DMODEL_PARAMS=\"$params_file\"" -o $image \
        [file join $root benches model_tb.sv] [file join $root model sevclk_model.sv] 2>@1} message]} {
    fail "model compile: $message"
}
if {[catch {exec vvp -n $image +vdd=$vdd +temp=$temp +code=8 2>@1} output]} {
    fail "model run: $output"
}
if {![regexp -line {^f_model_khz = (\S+)$} $output -> f_model] || ![model_fit::is_number $f_model]} {
    fail "model run printed no frequency: $output"
}

# --------------------------------------------------------------------------
# Clock generator on transistors
# --------------------------------------------------------------------------
set log [run_deck whole model_whole.sp {}]
set f_transistor [dict get [deck_figures $log f_khz] f_khz]

if {[catch {model_fit::error_pct $f_model $f_transistor} error_pct]} {
    fail $error_pct
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
set unit_na [expr {[dict get $params iu_ref] * 1e9 * [model_fit::ptat $temp]
                   * (1.0 + [dict get $params iu_tc] * ($temp - 27.0))
                   * (1.0 + [dict get $params iu_kv] * ($vdd - 1.8))}]
set td_model [expr {[dict get $params td_ref] * (1.0 + [dict get $params td_tc] * ($temp - 27.0))}]
puts [format "ct_pf = %.5g"            [expr {$ct * 1e12}]]
puts [format "iu_na = %.5g"            $unit_na]
puts [format "units_fixed = %.5g"      [dict get $params units_fixed]]
puts [format "tail_fixed = %.5g"       [dict get $params tail_fixed]]
puts [format "window_mv = %.5g"        [dict get $here window_mv]]
puts [format "td_fixture_ns = %.5g"    [dict get $here td_ns]]
puts [format "td_model_ns = %.5g"      [expr {$td_model * 1e9}]]
puts [format "fit_miss_pct = %.4g"     [lindex $worst 0]]
puts [format "f_block_khz = %.6g"      [dict get $here f_block_khz]]
puts [format "f_model_khz = %.6g"      $f_model]
puts [format "f_transistor_khz = %.6g" $f_transistor]
puts [format "f_err_pct = %.4g"        $error_pct]
