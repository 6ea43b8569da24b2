# One read cycle, a lane a signal, from a march run's wrdata table.
#   gnuplot -e "data='TABLE'; t0=NS; t1=NS; heading='TITLE'; out='PNG'" plot/read_cycle.gp
set terminal pngcairo size 720,440 font "DejaVu Sans,10" noenhanced
set output out
set datafile columnheaders
lanes  = "v(clk) v(xm.lat_en) v(xm.en_far) v(xm.pre_n) v(xm.xc15.gbl) v(dout15) v(dout0)"
labels = "CLK LAT_EN EN_FAR PRE_N GBL15 DOUT15 DOUT0"
n = words(lanes)
# A lane missing from the table stops the plot (gnuplot only warns in plot).
do for [k=1:n] {
    undefine STATS_*
    stats data using (column(word(lanes, k))) nooutput
    if (!exists("STATS_records") || STATS_records == 0) { print "read_cycle.gp: no ", word(lanes, k), " in ", data; exit status 1 }
}
pitch = 1.6
set ytics scale 0 ()
do for [k=1:n] { set ytics add (word(labels, k) (n - k) * pitch + 0.6) }
set xrange [t0:t1]
set yrange [-0.2:n * pitch]
set xlabel "time (ns)"
set grid xtics
set title heading
unset key
plot for [k=1:n] data using (column(1) * 1e9):(column(word(lanes, k)) + (n - k) * pitch) with lines lw 1.5 lc rgb word("#1f4e9c #2e7d32 #b35900 #7b1fa2 #c62828 #00695c #424242", k)
