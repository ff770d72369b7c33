# input noise density from .noise in both held chopper states, with the six spectra
# (tt_s1, tt_s2, ss_cold_s1 and so on) and image given by -e
if (!exists("tt_s1") || !exists("tt_s2") || !exists("ss_cold_s1") || !exists("ss_cold_s2") \
        || !exists("ff_hot_s1") || !exists("ff_hot_s2") || !exists("image")) {
    print "noise.gp: error: give the six spectra and image with -e"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output image

set logscale xy
set format x "10^{%L}"
set xrange [1e3:1e6]
set yrange [20:300]
set ytics (20, 30, 50, 70, 100, 200, 300)
set xlabel "frequency (Hz)"
set ylabel "input noise density (nV/rtHz)"
set grid xtics ytics mxtics
set key top right spacing 1.1 samplen 2 opaque
set arrow from 50e3, graph 0 to 50e3, graph 1 nohead dashtype 2 linecolor "gray40"
set label "f_{ch}" at 50e3, graph 0.06 left offset 0.5, 0 front

set style line 1 linecolor "#1f5fa8" linewidth 1.5
set style line 2 linecolor "#2e8b57" linewidth 1.5
set style line 3 linecolor "#c0392b" linewidth 1.5

plot 50 with lines linecolor "gray40" dashtype 3 title "specification at f_{ch}", \
     tt_s1 using 1:($2 * 1e9) skip 1 with lines linestyle 1 title "tt", \
     tt_s2 using 1:($2 * 1e9) skip 1 with lines linestyle 1 dashtype 2 notitle, \
     ss_cold_s1 using 1:($2 * 1e9) skip 1 with lines linestyle 2 title "ss\\_cold", \
     ss_cold_s2 using 1:($2 * 1e9) skip 1 with lines linestyle 2 dashtype 2 notitle, \
     ff_hot_s1 using 1:($2 * 1e9) skip 1 with lines linestyle 3 title "ff\\_hot", \
     ff_hot_s2 using 1:($2 * 1e9) skip 1 with lines linestyle 3 dashtype 2 notitle
