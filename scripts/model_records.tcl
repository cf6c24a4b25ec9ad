# ==========================================================================
# model_records.tcl        frequency tables of the model at every corner
# ==========================================================================
# Usage: tclsh scripts/model_records.tcl PARAMS_DIR OUT_DIR
set root [file normalize [file join [file dirname [info script]] ..]]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_records.tcl PARAMS_DIR OUT_DIR"
    exit 2
}
lassign $argv params_dir out_dir
file mkdir $out_dir

set corners {tt slow fast}
set codes   {}
for {set code 0} {$code < 16} {incr code} { lappend codes $code }
set temps   {}
for {set temp 0} {$temp <= 70} {incr temp 5} { lappend temps $temp }
set vdds    {}
for {set step 0} {$step <= 18} {incr step} { lappend vdds [format %.2f [expr {1.62 + 0.02 * $step}]] }
set corner_vdds {1.62 1.8 1.98}

# --------------------------------------------------------------------------
# Model runs
# --------------------------------------------------------------------------
proc compile {corner} {
    global root params_dir out_dir
    set params [file normalize [file join $params_dir $corner.par]]
    if {![file readable $params]} {
        error "model_records: cannot read $params"
    }
    set image [file join $out_dir model_$corner.vvp]
    exec iverilog -g2012 "-DMODEL_PARAMS=\"$params\"" -o $image \
        [file join $root benches model_tb.sv] [file join $root model sevclk_model.sv]
    return $image
}

proc frequency {image vdd temp code} {
    set output [exec vvp -n $image +vdd=$vdd +temp=$temp +code=$code]
    if {![regexp -line {^f_model_khz = (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "model_records: no frequency at $vdd V, $temp C, code $code: $output"
    }
    return $value
}

proc write_table {name comments header rows} {
    global out_dir
    set handle [open [file join $out_dir $name] w]
    foreach comment $comments { puts $handle "# $comment" }
    puts $handle "# [join [lmap column $header {format %-10s $column}] {}]"
    foreach row $rows {
        puts $handle "  [join [lmap value $row {format %-10s $value}] {}]"
    }
    close $handle
}

foreach corner $corners {
    set image($corner) [compile $corner]
}
set source "Real-number model, from the parameter files in $params_dir"

# --------------------------------------------------------------------------
# Frequency against code, at each corner's own point
# --------------------------------------------------------------------------
set point(tt)   {1.8 27}
set point(slow) {1.62 0}
set point(fast) {1.98 70}
set rows {}
foreach code $codes {
    set row [list $code]
    foreach corner $corners {
        lassign $point($corner) vdd temp
        lappend row [format %.3f [frequency $image($corner) $vdd $temp $code]]
    }
    lappend rows $row
}
write_table model_f_code.txt [list $source "Frequency in kHz against code, each corner at its own supply and temperature"] \
    {code tt slow fast} $rows

# --------------------------------------------------------------------------
# Frequency against temperature, code 8, three supplies
# --------------------------------------------------------------------------
foreach corner $corners {
    set rows {}
    foreach temp $temps {
        set row [list $temp]
        foreach vdd $corner_vdds {
            lappend row [format %.3f [frequency $image($corner) $vdd $temp 8]]
        }
        lappend rows $row
    }
    write_table model_f_temp_$corner.txt \
        [list $source "Frequency in kHz against temperature in C at code 8, corner $corner"] \
        {temp 1.62V 1.8V 1.98V} $rows
}

# --------------------------------------------------------------------------
# Frequency against supply, code 8, 27 C
# --------------------------------------------------------------------------
set rows {}
foreach vdd $vdds {
    set row [list $vdd]
    foreach corner $corners {
        lappend row [format %.3f [frequency $image($corner) $vdd 27 8]]
    }
    lappend rows $row
}
write_table model_f_supply.txt [list $source "Frequency in kHz against supply in V at code 8 and 27 C"] \
    {vdd tt slow fast} $rows

puts "model_records: tables written to $out_dir"
