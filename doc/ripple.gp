# output ripple over one frame, averaged over the 50 frames of each window and referred
# to the input, with table and image given by -e
if (!exists("table") || !exists("image")) {
    print "ripple.gp: error: give table and image with -e"
    exit status 1
}

set terminal pngcairo size 640,480 font "Sans,9"
set output image

set xrange [0:40]
set xtics 5
set yrange [-1.5:1.0]
set ytics 0.5
set grid
unset key
set style line 1 linecolor "#c0392b" linewidth 1.5
set style line 2 linecolor "#1f5fa8" linewidth 1.5

set multiplot layout 2,1
set lmargin 9
set format x ""
set ylabel "rr\\_en low (uV)"
set label 1 "ripple reduction off" at graph 0.02, graph 0.9 left front
plot table using 1:3 with lines linestyle 1

set format x "%g"
set xlabel "time from frame start (us)"
set ylabel "rr\\_en high (uV)"
set label 1 "ripple reduction on" at graph 0.02, graph 0.9 left front
plot table using 1:2 with lines linestyle 2
unset multiplot
