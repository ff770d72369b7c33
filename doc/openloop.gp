# open-loop gain and phase, chop1 held, with tt, ss_cold, ff_hot and image given by -e
if (!exists("tt") || !exists("ss_cold") || !exists("ff_hot") || !exists("image")) {
    print "openloop.gp: error: give tt, ss_cold, ff_hot and image with -e"
    exit status 1
}

set terminal pngcairo size 640,480 font "Sans,9"
set output image

set logscale x
set format x "10^{%L}"
set xrange [1:1e8]
set grid
set key top right spacing 1.1 samplen 2 opaque

set style line 1 linecolor "#1f5fa8" linewidth 1.5
set style line 2 linecolor "#2e8b57" linewidth 1.5
set style line 3 linecolor "#c0392b" linewidth 1.5

set multiplot layout 2,1
set lmargin 9
set xlabel ""
set format x ""
set ylabel "gain (dB)"
set yrange [-40:120]
set ytics 20
plot tt using 1:2 skip 1 with lines linestyle 1 title "tt", \
     ss_cold using 1:2 skip 1 with lines linestyle 2 title "ss\\_cold", \
     ff_hot using 1:2 skip 1 with lines linestyle 3 title "ff\\_hot"

set xlabel "frequency (Hz)"
set format x "10^{%L}"
set ylabel "phase (deg)"
set yrange [-360:0]
set ytics 45
unset key
set arrow from 1, -180 to 1e8, -180 nohead dashtype 2 linecolor "gray40"
plot tt using 1:3 skip 1 with lines linestyle 1, \
     ss_cold using 1:3 skip 1 with lines linestyle 2, \
     ff_hot using 1:3 skip 1 with lines linestyle 3
unset multiplot
