# Read access against corner and band code, from the table of
# `make model-corners` ("corner code model_ns transistors_ns" lines, the
# transistors' figure only at the corner's own code, NaN elsewhere; the
# model's NaN where it refuses the read: its UGDN under 120 mV, or no terms).
#   gnuplot -e "data='DAT'; heading='TITLE'; out='PNG'" plot/access_corners.gp
set terminal pngcairo size 720,480 font "DejaVu Sans,10" noenhanced
set output out
undefine STATS_*
stats data using 3 nooutput
if (!exists("STATS_records") || STATS_records + STATS_invalid != 20) { print "access_corners.gp: ", data, " needs 20 lines (5 corners x 4 codes)"; exit status 1 }
set style fill solid 0.8 border -1
set boxwidth 0.18
set xrange [-0.6:4.6]
set yrange [0:4.4]
set ylabel "read access, CLK pin to DOUT (ns)"
set title heading
set key below maxrows 2
set grid ytics
# line k: corner int(k/4) at x = int(k/4), code k % 4 beside it
x(k) = int(k / 4) + (int(k) % 4 - 1.5) * 0.2
colours = "#1f4e9c #2e7d32 #b35900 #c62828"
plot for [c=0:3] data every 4::c using (x($0 * 4 + c)):3 with boxes title sprintf("model, code %d", c) lc rgb word(colours, c + 1), \
     data using (x($0)):4 with points pt 7 ps 1.2 lc rgb "black" title "transistors, the corner's code", \
     data every 4 using 0:(NaN):xtic(1) notitle, \
     4.0 with lines lw 1.5 lc rgb "black" dt 2 title "limit 4.0 ns (ss_hot, code 3)"
