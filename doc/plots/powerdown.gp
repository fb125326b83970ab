set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output

set xlabel "Time from idle rising (us)"
set ylabel "Supply current (nA)"
set logscale y
set format y "%g"
set grid
set key top right
set bmargin 5
set label 1 footer at screen 0.01, 0.02 font ",7"

plot data using 1:($2 > 0 ? $2 : NaN) with lines lw 2 lc rgb "#d62728" title "whole IP, mean over each clk_ref cycle", \
     20 with lines dt 2 lw 1.5 lc rgb "black" title "limit"
