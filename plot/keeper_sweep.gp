# UGDN against each whole code's keeper current, a line a code at its band's
# top plus 5 C, from the data file of `make keeper-sweep` (meas/keeper_sweep.py
# plot_data).
#   gnuplot -e "data='DAT'; out='PNG'" plot/keeper_sweep.gp
set terminal pngcairo size 720,440 font "DejaVu Sans,10" noenhanced
set output out
undefine STATS_*
stats data using 2 nooutput
if (!exists("STATS_blocks") || STATS_records == 0) { print "keeper_sweep.gp: no points in ", data; exit status 1 }
set logscale x
set xrange [*:*]
set xlabel "the code's keeper current at LBL = VDD/2 (nA)"
set ylabel "UGDN (mV)"
set yrange [0:*]
set title "UGDN against keeper current, ff, 1.32 V, band top + 5 C (schematic)"
set grid
set key outside right
colours = "#1f4e9c #2e7d32 #b35900 #c62828 #7b1fa2 #00695c"
plot for [b=0:STATS_blocks - 1] data index b using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 \
         lc rgb word(colours, b % 6 + 1) title columnheader(1), \
     150 with lines dt 2 lc rgb "#808080" title "U* 150 mV", \
     120 with lines lw 1.5 lc rgb "black" title "limit 120 mV"
