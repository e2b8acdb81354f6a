# Map of the column fixed-pattern noise before and after trim, for make fpn

set terminal png size 640,480 small
set output output
set multiplot layout 2,1 margins 0.1,0.97,0.09,0.94 spacing 0,0.13
set grid ytics lc rgb "#dddddd"
set xrange [0:1023]
set key top right horizontal opaque
set ylabel "VOUT less its mean (mV)"

set title "dark"
plot data using 1:2 with points pt 7 ps 0.4 lc rgb "#888888" title "power-up codes", \
     data using 1:3 with points pt 7 ps 0.4 lc rgb "#c0392b" title "trimmed codes"

set title "20 fC on the signal line"
set xlabel "column"
plot data using 1:4 with points pt 7 ps 0.4 lc rgb "#888888" title "power-up codes", \
     data using 1:5 with points pt 7 ps 0.4 lc rgb "#c0392b" title "trimmed codes"

unset multiplot
