# Phase error against LO amplitude: the real-number model of three sets, with the transistors'
# model bench runs as points
# usage: gnuplot -e "dir='build/model_lo'; outfile='doc/plots/model_lo_amplitude.png'" scripts/kq_model_lo_amplitude.gp
# The tables come from scripts/kq_model_lo_amplitude.tcl (make model-lo-amplitude).
set terminal pngcairo size 640,420 font 'sans,10' noenhanced
set output outfile
set title 'Phase error against LO amplitude (make model-lo-amplitude)'
set xlabel 'LO amplitude at the pins, dB against the 0.4 Vpp-per-side run'
set ylabel 'phase error at the outputs (deg)'
set grid
set key outside bottom center horizontal maxrows 3
groups = 'typ_freq_ghz_5.4 slow_cold_freq_ghz_4.9 slow_hot_freq_ghz_5.4 fast_cold_freq_ghz_5.9'
names = 'typ,5.4GHz slow_cold,4.9GHz slow_hot,5.4GHz fast_cold,5.9GHz'
points = dir.'/points.txt'
plot for [i=1:words(groups)] dir.'/'.word(groups, i).'/sweep.txt' using 1:3 with lines lw 2 lc i \
         title 'model '.word(names, i), \
     for [i=1:words(groups)] points using (strcol(1) eq word(groups, i) ? $5 : NaN):6 \
         with points pt 7 ps 0.8 lc i title 'transistors '.word(names, i), \
     1.5 with lines lc 'black' dt 2 title 'limit'
