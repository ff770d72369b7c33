# makes doc/intermod.png for make intermod, with table and image given by -e
if (!exists("table") || !exists("image")) {
    print "intermod.gp: error: give table and image with -e"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output image

set xlabel "input tone (kHz)"
set ylabel "output / (100 x input tone) (dB)"
set xrange [28:72]
set yrange [-50:0]
set grid
set key top center vertical spacing 1.1 samplen 2 opaque
set arrow from 37.5, graph 0 to 37.5, graph 1 nohead dashtype 2 linecolor "gray40"
set arrow from 62.5, graph 0 to 62.5, graph 1 nohead dashtype 2 linecolor "gray40"
set label "f_{ch} - f_{sh}/2" at 37.5, graph 0.06 left offset 0.5, 0 front
set label "f_{ch} + f_{sh}/2" at 62.5, graph 0.06 left offset 0.5, 0 front

set style line 1 linecolor "#1f5fa8" linewidth 1.5 pointtype 7 pointsize 0.6
set style line 2 linecolor "#c0392b" linewidth 1.5 pointtype 5 pointsize 0.6
set style line 3 linecolor "gray30" linewidth 1 dashtype 3

# lower and upper groups apart, so no line crosses f_ch
low(x) = x < 50e3 ? x / 1e3 : NaN
high(x) = x > 50e3 ? x / 1e3 : NaN

plot table using (low($1)):3 with linespoints linestyle 1 title "baseband |f - f_{ch}|", \
     table using (high($1)):3 with linespoints linestyle 1 notitle, \
     table using (low($1)):5 with linespoints linestyle 2 title "alias f_{sh} - |f - f_{ch}|", \
     table using (high($1)):5 with linespoints linestyle 2 notitle, \
     table using (low($1)):8 with lines linestyle 3 title "tone at f", \
     table using (high($1)):8 with lines linestyle 3 notitle
