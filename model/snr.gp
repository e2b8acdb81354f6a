# Signal-to-noise over illumination with the analytic curve, for make snr

set terminal pngcairo size 640,420 font "sans,9"
set output output
set logscale x
set xrange [0.08:50]
set yrange [0:60]
set grid lc rgb "#dddddd"
set key top left
set xlabel "pixel charge (fC)"
set ylabel "SNR (dB)"
set title "model column at tt, power-up codes, 200 reads a level"

plot curve using 1:3 with lines dt 2 lc rgb "#888888" title "read noise alone", \
     curve using 1:4 with lines dt 3 lc rgb "#888888" title "shot noise alone", \
     curve using 1:2 with lines lw 1.5 lc rgb "#2c6fbb" title "analytic", \
     reads using 1:4 with points pt 7 ps 0.8 lc rgb "#c0392b" title "model reads"
