# one conversion: BUS and CMP above, the three hold nodes below, phases marked
if (!exists("data")) data = "build/datasheet"
if (!exists("output")) output = "doc/conversion.png"
if (!exists("caption")) caption = ""
file = data."/conversion.data"
phases = data."/phases.data"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output
set multiplot layout 2,1 margins 0.1,0.8,0.11,0.92 spacing 0,0.04
set xrange [0:2030]
set grid noxtics ytics lc "gray85"
set key outside right top noenhanced samplen 2
set ytics 0.2
set format x ""

# phase starts as light lines, names above the upper panel
set label 1 caption at graph 0, graph 1.13 left noenhanced
set xtics 500 nomirror
set x2tics nomirror scale 0 font ",6" rotate by 90 left offset 0,-0.3
set x2range [0:2030]
set link x2
set arrow 1 from 250, graph 0 to 250, graph 1 nohead lc "gray80" back
set for [start = 500:1950:50] arrow from start, graph 0 to start, graph 1 nohead lc "gray80" back
set ylabel "V"
set yrange [0.4:1.4]
plot phases using 1:(0):x2ticlabel(3) axes x2y1 with dots lc "white" notitle, \
    file using 1:2 with lines lw 1.2 lc "#1f5fa8" title "BUS", \
    file using 1:3 with lines lw 1.2 lc "#c0392b" title "CMP"

unset label 1
unset x2tics
set format x "%g"
set xlabel "time from the frame's first edge (ns)"
plot file using 1:4 with lines lw 1.2 lc "#2a8c3a" title "S/H1 hold", \
    file using 1:5 with lines lw 1.2 lc "#8e44ad" title "S/H2 hold", \
    file using 1:6 with lines lw 1.2 lc "#d68910" title "S/H3 hold"
unset multiplot
