# Output noise density and its double-sampling weight at tt: gnuplot doc/figures/noise.gp, after doc/figures/curves.tcl

load "build/figures/noise.txt"
set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output "doc/figures/noise.png"

set title sprintf("Noise at the hold caps, tt: out_rms_mv = %.3f mV (amplifier %.3f, pixel reset %.3f)", \
    out_rms_mv, amplifier_rms_mv, pixel_reset_mv) noenhanced
set logscale x
set logscale y
set logscale y2
set xrange [10:1e9]
set yrange [1e-10:1e-3]
set y2range [1e-8:1e2]
set format x "10^{%T}"
set format y "10^{%T}"
set format y2 "10^{%T}"
set ytics nomirror
set y2tics
set xlabel "frequency (Hz)"
set ylabel "density (V/√Hz)"
set y2label "weight 4 sin^2({/Symbol p} f T), T = 3.1 {/Symbol m}s"
set grid xtics ytics
set bmargin at screen 0.25
set key at screen 0.5, screen 0.1 center center horizontal maxcolumns 2 samplen 3

set label 1 "signoff sim signoff/readout.toml noise --corner tt (OTA, CMFB, feedback array and offset DAC extracted)" \
    at screen 0.01, screen 0.025 font "DejaVu Sans,7" noenhanced

# The weight is drawn at its mean of 2 above 40/T, where the integral takes it so.
plot "build/figures/noise_spectrum.dat" using 1:2 with lines linewidth 1.5 linecolor 1 title "v(SIG_S,SIG_D) density" noenhanced, \
     "build/figures/noise_weighted.dat" index 0 using 1:3 axes x1y2 with lines linecolor "gray60" title "weight (right axis)", \
     "" index 1 using 1:3 axes x1y2 with lines dashtype 2 linecolor "gray60" title "weight, mean above 40/T", \
     "" index 0 using 1:4 with lines linewidth 1.2 linecolor 7 title "weighted density", \
     "" index 1 using 1:4 with lines linewidth 1.2 linecolor 7 notitle
