set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set xlabel "Temperature (C)"
set ylabel "Code N (LSB)"
set xrange [-45:90]
set grid
set key top right
set bmargin 5
set label 1 footer at screen 0.01, 0.02 font ",7"

plot data index 0 using 1:2 with lines lw 2 lc rgb "#1f77b4" title "tt, model", \
     data index 1 using 1:2 with lines lw 2 lc rgb "#2ca02c" title "ss_cold, model", \
     data index 2 using 1:2 with lines lw 2 lc rgb "#d62728" title "ff_hot, model", \
     data index 3 using 1:2 with points pt 7 ps 1.2 lc rgb "#1f77b4" title "tt, transistors", \
     data index 4 using 1:2 with points pt 5 ps 1.2 lc rgb "#2ca02c" title "ss_cold, transistors", \
     data index 5 using 1:2 with points pt 9 ps 1.4 lc rgb "#d62728" title "ff_hot, transistors", \
     4095 with lines dt 2 lc rgb "gray40" title "full scale"
