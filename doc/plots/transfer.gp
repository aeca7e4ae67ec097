# transfer figure at the locked inputs, transistors against the model, three corners; points only,
# because the inputs between them were not converted
if (!exists("data")) data = "build/datasheet"
if (!exists("output")) output = "doc/transfer.png"
file = data."/transfer.data"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output
set xlabel "Iin (µA)"
set ylabel "transfer figure (LSB)"
set bmargin 6
set xrange [0:10]
set yrange [-1:1]
set xtics 1
set ytics 0.25
set grid lc "gray80"
set key outside bottom center vertical maxrows 2 reverse Left samplen 1 width 2 noenhanced

set style line 1 lc "#1f5fa8" lw 1.5 pt 7 ps 0.9
set style line 2 lc "#1f5fa8" lw 1 dt 2 pt 6 ps 0.9
set style line 3 lc "#2a8c3a" lw 1.5 pt 5 ps 0.9
set style line 4 lc "#2a8c3a" lw 1 dt 2 pt 4 ps 0.9
set style line 5 lc "#c0392b" lw 1.5 pt 9 ps 1.1
set style line 6 lc "#c0392b" lw 1 dt 2 pt 8 ps 1.1

plot file using 1:2 with points ls 1 title "tt", \
    file using 1:3 with points ls 2 title "tt, model", \
    file using 1:4 with points ls 3 title "ss_cold", \
    file using 1:5 with points ls 4 title "ss_cold, model", \
    file using 1:6 with points ls 5 title "ff_hot", \
    file using 1:7 with points ls 6 title "ff_hot, model", \
    0.5 with lines lc "black" dt 3 title "limit ±0.5", \
    -0.5 with lines lc "black" dt 3 notitle
