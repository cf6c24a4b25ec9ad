# ==========================================================================
# wake_ramp_post.tcl       early gated edges after a supply ramp
# ==========================================================================
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) wake_ramp.dat] \
    {time v(clk) v(xdut.clkr) v(en) v(xdut.rdy) v(vddd)}]
set time  [dict get $data time]
set level [expr {[lindex [dict get $data v(vddd)] end] / 2.0}]

set clk_rise  [measure::crossings $time [dict get $data v(clk)] $level rise]
set clkr_rise [measure::crossings $time [dict get $data v(xdut.clkr)] $level rise]
set rdy_rise  [measure::crossings $time [dict get $data v(xdut.rdy)] $level rise]
set en_rise   [measure::crossings $time [dict get $data v(en)] $level rise]
if {[llength $rdy_rise] == 0 || [llength $en_rise] == 0} {
    error "wake_ramp: RDY or EN never rose"
}

# enable: both EN and RDY high; the first gated edge must be CLKR's fourth after it
set enable [expr {max([lindex $en_rise 0], [lindex $rdy_rise 0])}]
set fourth {}
set count 0
foreach edge $clkr_rise {
    if {$edge >= $enable} {
        incr count
        if {$count == 4} { set fourth $edge; break }
    }
}
if {$fourth eq {}} {
    error "wake_ramp: fewer than four CLKR edges after enable"
}

# CLK rises a gate delay after its CLKR edge, so edges before the fourth
# CLKR edge itself are early
puts "early_edges = [measure::count_between $clk_rise -Inf $fourth]"
set period [measure::period $clkr_rise]
set first [measure::first_after $clk_rise $enable]
puts "first_edge_index = [measure::count_between $clkr_rise $enable [expr {$first + 0.1 * $period}]]"
