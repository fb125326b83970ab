set terminal pngcairo size 640,480 font "sans,9" noenhanced
set output output

set multiplot
set label 1 footer at screen 0.01, 0.02 font ",7"

# NODES
set origin 0, 0.42
set size 1, 0.58
set lmargin 10
set rmargin 14
set xrange [0:span]
set bmargin 0.5
set format x ""
set ylabel "Voltage (V)"
set grid
set key at screen 0.99, screen 0.95 right top vertical
plot data index 0 using 1:2 with lines lw 1 lc rgb "#1f77b4" title "vtri", \
     data index 0 using 1:3 with lines lw 1 lc rgb "#ff7f0e" title "vref", \
     data index 0 using 1:4 with lines lw 1.5 dt 2 lc rgb "#2ca02c" title "va", \
     data index 0 using 1:5 with lines lw 1.5 dt 2 lc rgb "#d62728" title "vb"

# SINGLE PERIODS
unset label 1
set origin 0, 0.06
set size 1, 0.36
set tmargin 0.5
set bmargin 3
set format x "%g"
set xlabel "Time from power_up rising (us)"
set ylabel "Period against mean (%)"
set yrange [-1:1]
set key at screen 0.99, screen 0.40 right top vertical
set arrow 1 from settle, graph 0 to settle, graph 1 nohead dt 3 lc rgb "gray30"
plot data index 1 using 1:3 with linespoints pt 7 ps 0.6 lc rgb "#1f77b4" title "single period", \
     0.1 with lines dt 2 lc rgb "black" title "±0.1%", \
     -0.1 with lines dt 2 lc rgb "black" notitle

unset multiplot
