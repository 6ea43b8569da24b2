# UGDN against temperature for the four band codes, with the band edges, from
# the table of `make ugdn-temp` ("code temp_C ugdn_mV" lines, NaN where a run
# gave no UGDN).
#   gnuplot -e "data='DAT'; heading='TITLE'; out='PNG'" plot/ugdn_temp.gp
set terminal pngcairo size 720,440 font "DejaVu Sans,10" noenhanced
set output out
# Each code needs points, or the plot stops.
do for [c=0:3] {
    undefine STATS_*
    stats data using ($1 == c ? $3 : NaN) nooutput
    if (!exists("STATS_records") || STATS_records == 0) { print "ugdn_temp.gp: no point for code ", c, " in ", data; exit status 1 }
}
set xrange [-45:135]
set yrange [0:*]
set xlabel "temperature (C)"
set ylabel "UGDN (mV)"
set title heading
set key top right
set grid
do for [edge in "0 45 85 125"] { set arrow from edge, graph 0 to edge, graph 1 nohead dt 2 lc rgb "#808080" }
set label "band 0" at -20, graph 0.04 center
set label "band 1" at 22.5, graph 0.04 center
set label "band 2" at 65, graph 0.04 center
set label "band 3" at 105, graph 0.04 center
colours = "#1f4e9c #2e7d32 #b35900 #c62828"
plot for [c=0:3] data using 2:($1 == c ? $3 : NaN) smooth unique with linespoints lw 1.5 pt 7 ps 0.8 \
         lc rgb word(colours, c + 1) title sprintf("code %d", c), \
     120 with lines lw 1.5 lc rgb "black" title "limit 120 mV"
