source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*
namespace path ::tcl::mathop

foreach {name x y rotation flip} {
    p1 40 -300 0 1
    p2 40 300 0 1
    p3 80 -60 0 1
    p4 980 0 0 0
    p5 580 0 0 0
    p6 2880 60 0 0
    p7 3440 0 0 0
    p8 1330 0 0 0
    p9 1680 0 0 0
} {
    place $name $x $y $rotation $flip
}
foreach {name x y} {
    M0 200 -200
    M1 500 -200
    M2 500 200
    M3 900 -200
    M4 900 200
    M5 1250 -200
    M6 1250 200
    M7 1600 -200
    M8 1600 200
    M15 1950 -200
    M16 1950 200
    M9 2420 -200
    M10 2420 200
    M11 2800 -40
    M12 2800 200
    M13 3360 -200
    M14 3360 200
} {
    place $name $x $y
}

text "bench current, 1 uA" 310 -210
text "1 uA into the vbn diode" 610 -210
text "unit nmos density of the fold sinks" 610 190
text "0.5 uA, same density as XM0" 1010 -210
text "0.5 uA" 1010 190
text "0.25 uA" 1360 -210
text "weak inversion, about 0.45 V" 1360 190
text "0.125 uA" 1710 -210
text "low threshold, about 0.25 V" 1710 190
text "0.25 uA, same as M5" 2060 -210
text "replica of the vcm diode, off the restore load" 2060 190
text "0.5 uA into the cascode reference" 2530 -210
text "sets k near 0.7 V" 2530 190
text "quarter density of the gm1 cascodes, lifts vcp over its sink" 2910 -50
text "0.25 uA from vsk, weak inversion" 2910 190
text "0.5 uA" 3470 -210
text "strong inversion, about 0.85 V" 3470 190
text weyra_bias 40 -420

# rails
wire 40 -300 3700 -300 vdd
wire 40 300 3700 300 vss
foreach x {200 500 900 1250 1600 1950 2420 3360} {
    wire [+ $x 20] -230 [+ $x 20] -300 vdd
    wire [+ $x 20] -200 [+ $x 40] -200 vdd
    wire [+ $x 40] -200 [+ $x 40] -300 vdd
}
foreach x {500 900 1250 1600 1950 2420 2800 3360} {
    wire [+ $x 20] 230 [+ $x 20] 300 vss
    wire [+ $x 20] 200 [+ $x 40] 200 vss
    wire [+ $x 40] 200 [+ $x 40] 300 vss
}

wire 220 -170 220 -60 ibias
wire 80 -60 220 -60 ibias
wire 180 -200 160 -200 ibias
wire 160 -200 160 -130 ibias
wire 160 -130 220 -130 ibias
wire 220 -130 460 -130 ibias
wire 480 -200 460 -200 ibias
wire 460 -200 460 -130 ibias

wire 520 -170 520 170 vbn
wire 520 0 580 0 vbn
wire 480 200 460 200 vbn
wire 460 200 460 130 vbn
wire 460 130 520 130 vbn
wire 520 130 860 130 vbn
wire 880 200 860 200 vbn
wire 860 200 860 130 vbn

wire 920 -170 920 170 vbp
wire 920 0 980 0 vbp
wire 880 -200 860 -200 vbp
wire 860 -200 860 -130 vbp
wire 860 -130 920 -130 vbp
wire 920 -130 3320 -130 vbp
wire 1230 -200 1210 -200 vbp
wire 1210 -200 1210 -130 vbp
wire 1580 -200 1560 -200 vbp
wire 1560 -200 1560 -130 vbp
wire 1930 -200 1910 -200 vbp
wire 1910 -200 1910 -130 vbp
wire 2400 -200 2380 -200 vbp
wire 2380 -200 2380 -130 vbp
wire 3340 -200 3320 -200 vbp
wire 3320 -200 3320 -130 vbp

wire 1270 -170 1270 170 vcm
wire 1270 0 1330 0 vcm
wire 1230 200 1210 200 vcm
wire 1210 200 1210 130 vcm
wire 1210 130 1270 130 vcm

wire 1620 -170 1620 170 vsh
wire 1620 0 1680 0 vsh
wire 1580 200 1560 200 vsh
wire 1560 200 1560 130 vsh
wire 1560 130 1620 130 vsh

wire 1970 -170 1970 170 vsk
wire 1970 0 2010 0 vsk
wire 1930 200 1910 200 vsk
wire 1910 200 1910 130 vsk
wire 1910 130 1970 130 vsk
wire 1970 100 2760 100 vsk
wire 2780 200 2760 200 vsk
wire 2760 200 2760 100 vsk

wire 2440 -170 2440 170 k
wire 2440 0 2480 0 k
wire 2400 200 2380 200 k
wire 2380 200 2380 130 k
wire 2380 130 2440 130 k
wire 2440 -100 2820 -100 k
wire 2820 -100 2820 -70 k
wire 2820 -40 2850 -40 k
wire 2850 -40 2850 -100 k
wire 2820 -100 2850 -100 k

wire 2820 -10 2820 170 vcp
wire 2780 -40 2760 -40 vcp
wire 2760 -40 2760 20 vcp
wire 2760 20 2820 20 vcp
wire 2820 60 2880 60 vcp

wire 3380 -170 3380 170 vcn
wire 3380 0 3440 0 vcn
wire 3340 200 3320 200 vcn
wire 3320 200 3320 130 vcn
wire 3320 130 3380 130 vcn
label 2010 0 vsk 1
label 2480 0 k 1

emit
