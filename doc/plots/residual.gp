set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

color(corner) = corner eq "tt" ? "#1f77b4" : corner eq "ss_cold" ? "#2ca02c" : "#d62728"
width(kind) = kind eq "nominal" ? 2.5 : 1
count = words(blocks)

set xlabel "Temperature (C)"
set ylabel "Residual after two-point trim (C)"
set xrange [-45:90]
set yrange [-2.5:2.5]
set grid
set key outside right top
set bmargin 5
set label 1 footer at screen 0.01, 0.02 font ",7"
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb "gray50"
set arrow 2 from 70, graph 0 to 70, graph 1 nohead dt 3 lc rgb "gray50"

plot for [i=1:count] data index i-1 using 1:2 with lines \
         lw width(word(kinds, i)) lc rgb color(word(blocks, i)) notitle, \
     2 with lines dt 2 lw 1.5 lc rgb "black" title "limit", \
     -2 with lines dt 2 lw 1.5 lc rgb "black" notitle, \
     NaN with lines lw 2 lc rgb color("tt") title "tt", \
     NaN with lines lw 2 lc rgb color("ss_cold") title "ss_cold", \
     NaN with lines lw 2 lc rgb color("ff_hot") title "ff_hot"
