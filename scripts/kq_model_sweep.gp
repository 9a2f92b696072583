# Phase error and imbalance of the real-number model over the band at typical
# usage: gnuplot -e "datafile='build/model_sweep/sweep.txt'; outfile='doc/plots/model_sweep_typ.png'" scripts/kq_model_sweep.gp
# The table comes from scripts/kq_model_sweep.tcl (make model-sweep).
set terminal pngcairo size 640,420 font 'sans,10' noenhanced
set output outfile
set title 'Real-number model over the band, typ, 10 MHz apart (make model-sweep)'
set xlabel 'LO frequency (MHz)'
set ylabel 'phase error (deg)'
set y2label 'amplitude imbalance (dB)'
set ytics nomirror
set y2tics
set yrange [0:*]
set y2range [0:*]
set grid
set key outside bottom center horizontal
plot datafile using 1:3 with linespoints pt 7 ps 0.5 title 'phase error, outputs', \
     datafile using 1:4 with lines dt 2 title 'I/Q error, outputs', \
     datafile using 1:6 axes x1y2 with lines lw 2 title 'core imbalance (right)', \
     1.5 with lines lc 'black' title 'phase error limit'
