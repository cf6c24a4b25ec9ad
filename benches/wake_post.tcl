# ==========================================================================
# wake_post.tcl            wake figures from the wake bench's waveforms
# ==========================================================================
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::read_table [file join $env(SIGNOFF_DIR) wake.dat] \
    {time v(clk) v(xdut.clkr) v(en) v(xdut.ena) v(xdut.rdy) i(vdda)}]
set time  [dict get $data time]
set vdd   [lindex [lsort -real [dict get $data v(xdut.ena)]] end]
set level [expr {$vdd / 2.0}]

set clk_rise  [measure::crossings $time [dict get $data v(clk)] $level rise]
set clk_fall  [measure::crossings $time [dict get $data v(clk)] $level fall]
set clkr_rise [measure::crossings $time [dict get $data v(xdut.clkr)] $level rise]
set en_rise   [measure::crossings $time [dict get $data v(en)] $level rise]
set en_fall   [measure::crossings $time [dict get $data v(en)] $level fall]
set ena_fall  [measure::crossings $time [dict get $data v(xdut.ena)] $level fall]
set rdy_rise  [measure::crossings $time [dict get $data v(xdut.rdy)] $level rise]
if {[llength $en_rise] != 3 || [llength $en_fall] != 3 || [llength $ena_fall] != 3} {
    error "wake: expected three enables, found [llength $en_rise] EN rises,\
        [llength $en_fall] EN falls and [llength $ena_fall] ENA falls"
}
set period [measure::period $clkr_rise]

# --------------------------------------------------------------------------
# Wake time, and which CLKR edge after EN and RDY opens the gate
# --------------------------------------------------------------------------
set t_first {}
set first_index {}
foreach rise $en_rise {
    set first [measure::first_after $clk_rise $rise]
    set enable [expr {max($rise, [measure::first_after $rdy_rise $rise])}]
    lappend t_first [expr {($first - $rise) * 1e6}]
    # the CLKR edge that carries the first CLK edge leads it by a gate delay
    lappend first_index [measure::count_between $clkr_rise $enable [expr {$first + 0.1 * $period}]]
}

# --------------------------------------------------------------------------
# Every gated pulse, the last of each burst included
# --------------------------------------------------------------------------
set widths [measure::gated_pulses $clk_rise $clk_fall $period]

# pulses of the third burst alone, disabled as CLKR starts to rise
set third [lindex $en_rise 2]
set edge_rises [lmap edge $clk_rise {expr {$edge > $third ? $edge : [continue]}}]
set edge_falls [lmap edge $clk_fall {expr {$edge > $third ? $edge : [continue]}}]
set edge_widths [measure::gated_pulses $edge_rises $edge_falls $period]

# --------------------------------------------------------------------------
# Disable: ENA falls after the last gated pulse, and CLK stays low
# --------------------------------------------------------------------------
set ena_lag {}
foreach fall $ena_fall {
    set last_clk_fall {}
    foreach edge $clk_fall {
        if {$edge < $fall} { set last_clk_fall $edge }
    }
    if {$last_clk_fall eq {}} {
        error "wake: ENA fell at $fall before any gated pulse"
    }
    lappend ena_lag [expr {($fall - $last_clk_fall) * 1e6}]
}
set late_edges [measure::count_between $clk_rise [lindex $ena_fall end] Inf]

# VDDA current from two periods after the last ENA fall to the end
set from [expr {[lindex $ena_fall end] + 2 * $period}]
set idda_off [expr {-[measure::average $time [dict get $data i(vdda)] $from [lindex $time end]]}]

puts "t_first_us = [lindex [lsort -real $t_first] end]"
puts "pulse_min_pct = [measure::pulse_min_pct $widths $period]"
puts "gated_pulses = [llength $widths]"
puts "pulse_min_edge_pct = [measure::pulse_min_pct $edge_widths $period]"
puts "first_edge_index_min = [lindex [lsort -integer $first_index] 0]"
puts "first_edge_index_max = [lindex [lsort -integer $first_index] end]"
puts "ena_lag_min_us = [lindex [lsort -real $ena_lag] 0]"
puts "edges_after_disable = $late_edges"
puts "idda_off_na = [expr {$idda_off * 1e9}]"
