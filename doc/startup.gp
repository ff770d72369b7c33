# output from the supply ramp on, with data and image given by -e
if (!exists("data") || !exists("image")) {
    print "startup.gp: error: give data and image with -e"
    exit status 1
}

set terminal pngcairo size 640,400 font "Sans,9"
set output image

set xlabel "time (us)"
set ylabel "v(out) - v(ref) (V)"
set xrange [0:600]
set grid
unset key
set style line 1 linecolor "#1f5fa8" linewidth 1.5

plot data using ($1 * 1e6):2 skip 1 with lines linestyle 1
