# ==========================================================================
# trim_steps.tcl           trim bank steps over mismatch samples
# ==========================================================================
# usage: tclsh scripts/trim_steps.tcl RUNS
# RUNS holds one folder per sample (*_sample_N) with its run.log.
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh trim_steps.tcl RUNS"
    exit 2
}
set runs [lindex $argv 0]

# the specification's bound on one step, judged without mismatch
set step_limit_pct 3.0
set banks {chg i_chg_code dis i_dis_code}

set folders [lsort -dictionary [glob -nocomplain -directory $runs -type d *_sample_*]]
if {[llength $folders] == 0} {
    error "trim_steps: no sample runs in $runs"
}

# every sample must carry all 32 currents: a run that failed voids the figures
foreach {bank prefix} $banks {
    set largest($bank) {}
    set binary($bank) {}
}
foreach folder $folders {
    set figures [measure::read_figures [file join $folder run.log]]
    foreach {bank prefix} $banks {
        if {[catch {measure::code_values $figures $prefix} values]} {
            error "trim_steps: [file tail $folder]: $values"
        }
        set steps [measure::code_steps $values]
        lappend largest($bank) [measure::step_max $steps]
        lappend binary($bank) [lindex $steps 7]
    }
}

puts "samples = [llength $folders]"
puts "step_limit_pct = $step_limit_pct"
foreach {bank prefix} $banks {
    foreach {name values} [list step_max $largest($bank) step_7_8 $binary($bank)] {
        set statistics [measure::sample_statistics $values $step_limit_pct]
        puts [format "%s_%s_mean_pct = %.4f" $bank $name [dict get $statistics mean]]
        puts [format "%s_%s_sigma_pct = %.4f" $bank $name [dict get $statistics sigma]]
        puts [format "%s_%s_worst_pct = %.4f" $bank $name [dict get $statistics worst]]
        puts [format "%s_%s_over_limit = %d" $bank $name [dict get $statistics over]]
    }
}
