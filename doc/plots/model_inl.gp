# the model's INL over every code, against the line through the end points, one panel a corner
if (!exists("data")) data = "build/datasheet"
if (!exists("output")) output = "doc/model_inl.png"
if (!exists("span")) span = 0.5

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output output
set datafile missing "-"
set multiplot layout 3,1 margins 0.1,0.97,0.1,0.97 spacing 0,0.03
set xrange [0:255]
set yrange [-span:span]
set ytics -span / 2, span / 2, span / 2
set grid lc "gray85"
set format x ""

corners = "tt ss_cold ff_hot"
colours = "#1f5fa8 #2a8c3a #c0392b"
do for [index = 1:3] {
    corner = word(corners, index)
    worst = value("inl_".corner)
    set label 1 sprintf("%s, worst |%s| %.3f LSB", corner, "INL", worst) at graph 0.02, graph 0.86 left noenhanced front
    if (index == 2) { set ylabel "INL (LSB)" } else { unset ylabel }
    if (index == 3) { set format x "%g"; set xlabel "code" }
    plot data."/linearity_".corner.".data" using 1:3 with lines lw 1.5 lc rgb word(colours, index) notitle
}
unset multiplot
