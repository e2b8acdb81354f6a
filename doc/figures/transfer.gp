# Transfer curve and INL at tt: gnuplot doc/figures/transfer.gp, after doc/figures/curves.tcl

load "build/figures/transfer.txt"
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output "doc/figures/transfer.png"
set datafile commentschars "#"

set multiplot
set lmargin at screen 0.12
set rmargin at screen 0.97

# VOUT against charge
set tmargin at screen 0.92
set bmargin at screen 0.44
set title sprintf("Transfer at tt: %.2f mV/fC, INL %.4f%% of the 1.0 V full scale", slope_mv_per_fc, inl_pct)
set xrange [-1:41]
set format x ""
set ylabel "VOUT (V)"
set yrange [-0.05:1.0]
set grid
set key top left
plot "build/figures/transfer.dat" using 1:3 with lines linewidth 1.5 title "best-fit line", \
     "" using 1:2 with points pointtype 7 pointsize 0.9 title "read"

# INL of each read
set tmargin at screen 0.40
set bmargin at screen 0.14
unset title
set format x "%g"
set xlabel "pixel charge (fC)"
set ylabel "INL (%)"
set yrange [*:*]
set format y "%.3f"
set ytics 0.004
set key off
set label 1 "signoff sim signoff/readout.toml inl --corner tt (OTA, CMFB, feedback array and offset DAC extracted)" \
    at screen 0.01, screen 0.025 font "DejaVu Sans,7" noenhanced
plot 0 with lines linecolor "gray" notitle, \
     "build/figures/transfer.dat" using 1:4 with linespoints pointtype 7 pointsize 0.9 linecolor 2 notitle

unset multiplot
