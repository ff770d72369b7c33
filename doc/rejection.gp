# rejection of every sample against its ripple with reduction off, with table (one
# block a corner) and image given by -e
if (!exists("table") || !exists("image")) {
    print "rejection.gp: error: give table and image with -e"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output image

set logscale x
set xrange [30:1000]
set yrange [20:60]
set xlabel "ripple with rr\\_en low (uVpp, input-referred)"
set ylabel "rejection (dB)"
set xtics (30, 50, 100, 200, 500, 1000)
set grid xtics ytics
set key bottom right spacing 1.1 samplen 2 opaque

set style line 1 linecolor "#1f5fa8" pointtype 7 pointsize 1
set style line 2 linecolor "#2e8b57" pointtype 5 pointsize 1
set style line 3 linecolor "#c0392b" pointtype 9 pointsize 1.2
set style line 4 linecolor "black" pointtype 6 pointsize 2.2 linewidth 1.2
set style line 5 linecolor "gray40" dashtype 2
set style line 6 linecolor "gray40" dashtype 3

largest(flag, y) = flag > 0.5 ? y : NaN

plot 40 with lines linestyle 5 title "specification, 40 dB", \
     20 * log10(x) with lines linestyle 6 title "floor of 1 uVpp", \
     table index 0 using 2:4 with points linestyle 1 title "tt", \
     table index 1 using 2:4 with points linestyle 2 title "ss\\_cold", \
     table index 2 using 2:4 with points linestyle 3 title "ff\\_hot", \
     table using 2:(largest($5, $4)) with points linestyle 4 title "largest loop-off ripple", \
     table using 2:4:(sprintf("%d", $1)) with labels offset 1.2, 0.6 font "Sans,8" notitle
