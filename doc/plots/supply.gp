set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set xlabel "Supply (V)"
set ylabel "Period change from 1.8 V (%)"
set xrange [1.6:2.0]
set grid
set key top left
set bmargin 5
set label 1 footer at screen 0.01, 0.02 font ",7"

plot data index 0 using 1:3 with linespoints lw 2 pt 7 lc rgb "#1f77b4" title "tt", \
     data index 1 using 1:3 with linespoints lw 2 pt 5 lc rgb "#2ca02c" title "ss_cold", \
     data index 2 using 1:3 with linespoints lw 2 pt 9 lc rgb "#d62728" title "ff_hot"
