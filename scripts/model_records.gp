# ==========================================================================
# model_records.gp         plots of the model's frequency tables
# ==========================================================================
# Usage: gnuplot -e "records='build/records'; doc='doc'" scripts/model_records.gp

set terminal pngcairo size 640,420 font "Sans,10"
set grid
set key outside right top
set ylabel "frequency (kHz)"

# --------------------------------------------------------------------------
# Against code
# --------------------------------------------------------------------------
set output doc."/model_f_code.png"
set title "Model frequency against trim code, each corner at its own point"
set xlabel "code"
set xrange [0:15]
set xtics 1
plot records."/model_f_code.txt" using 1:2 with linespoints title "tt, 1.8 V, 27 C", \
     ""                          using 1:3 with linespoints title "slow, 1.62 V, 0 C", \
     ""                          using 1:4 with linespoints title "fast, 1.98 V, 70 C"

# --------------------------------------------------------------------------
# Against temperature
# --------------------------------------------------------------------------
set output doc."/model_f_temp.png"
set title "Model frequency against temperature, code 8"
set xlabel "temperature (C)"
set xrange [0:70]
set xtics 10
corners = "tt slow fast"
supplies = "1.62 1.8 1.98"
plot for [index=1:3] for [column=2:4] \
     records."/model_f_temp_".word(corners, index).".txt" using 1:column with lines \
     linecolor index dashtype column - 1 linewidth 1.5 \
     title sprintf("%s, %s V", word(corners, index), word(supplies, column - 1))

# --------------------------------------------------------------------------
# Against supply
# --------------------------------------------------------------------------
set output doc."/model_f_supply.png"
set title "Model frequency against supply, code 8, 27 C"
set xlabel "supply (V)"
set xrange [1.62:1.98]
set xtics 0.06
plot records."/model_f_supply.txt" using 1:2 with linespoints title "tt", \
     ""                            using 1:3 with linespoints title "slow", \
     ""                            using 1:4 with linespoints title "fast"
