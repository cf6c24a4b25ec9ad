# ==========================================================================
# mismatch.tcl             spread of one figure over mismatch samples
# ==========================================================================
# usage: tclsh scripts/mismatch.tcl RUNS FIGURE
# RUNS holds one folder per sample (*_sample_N) with its run.log.
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh mismatch.tcl RUNS FIGURE"
    exit 2
}
lassign $argv runs figure

set folders [lsort -dictionary [glob -nocomplain -directory $runs -type d *_sample_*]]
if {[llength $folders] == 0} {
    error "mismatch: no sample runs in $runs"
}

# every sample must carry the figure: a run that failed voids the spread
set values {}
foreach folder $folders {
    set figures [measure::read_figures [file join $folder run.log]]
    if {![dict exists $figures $figure]} {
        error "mismatch: [file tail $folder] has no $figure"
    }
    lappend values [dict get $figures $figure]
}

set spread [measure::spread $values]
puts "samples = [llength $values]"
puts "${figure}_mean = [dict get $spread mean]"
puts "${figure}_sigma = [dict get $spread sigma]"
puts "${figure}_sigma_over_mean = [dict get $spread sigma_over_mean]"
