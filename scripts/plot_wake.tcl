# ==========================================================================
# plot_wake.tcl            wake-up waveform plot from a wake bench run
# ==========================================================================
# usage: tclsh scripts/plot_wake.tcl WAKE.dat OUT.png
# WAKE.dat is the wrdata file of one wake run (time, CLK, CLKR, EN, ENA, RDY,
# VDDA current). The plot shows its first 120 us.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh plot_wake.tcl WAKE.dat OUT.png"
    exit 2
}
lassign $argv data png

set channel [open $data]
gets $channel header
close $channel
set expected {time v(clk) v(xdut.clkr) v(en) v(xdut.ena) v(xdut.rdy) i(vdda)}
if {[regexp -all -inline {\S+} $header] ne $expected} {
    error "plot_wake: $data does not hold the wake bench's columns"
}
if {[auto_execok gnuplot] eq ""} {
    error "plot_wake: gnuplot is not installed"
}

# Traces stacked with offsets of 2.2 V
set script [join [list \
    "set terminal pngcairo size 720,420 font ',9'" \
    "set output '$png'" \
    "set xlabel 'time after EN (us)'" \
    "set ylabel 'V (offset per trace)'" \
    "set xrange \[-2:120\]" \
    "set yrange \[-0.3:10.9\]" \
    "set ytics ('EN' 0.9, 'RDY' 3.1, 'CLKR' 5.3, 'CLK' 7.5, 'ENA' 9.7)" \
    "set key off" \
    "set grid xtics" \
    "set title 'sevclk wake-up at tt, 1.8 V, 27 C'" \
    "t0 = 2.0" \
    "plot '$data' every ::1 using (\$1*1e6 - t0):4 with lines lw 1.2, \\" \
    "     '' every ::1 using (\$1*1e6 - t0):(\$6 + 2.2) with lines lw 1.2, \\" \
    "     '' every ::1 using (\$1*1e6 - t0):(\$3 + 4.4) with lines lw 1.2, \\" \
    "     '' every ::1 using (\$1*1e6 - t0):(\$2 + 6.6) with lines lw 1.2, \\" \
    "     '' every ::1 using (\$1*1e6 - t0):(\$5 + 8.8) with lines lw 1.2" \
    ] "\n"]
set status [catch {exec gnuplot << $script} message]
if {$status || ![file exists $png]} {
    error "plot_wake: gnuplot failed: $message"
}
puts "plot_wake: wrote $png"
