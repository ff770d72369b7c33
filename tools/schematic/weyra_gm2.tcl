source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*
namespace path ::tcl::mathop

foreach {name x y rotation flip} {
    p1 -4500 -560 0 1
    p2 -4500 200 0 1
    p3 -1390 -380 0 0
    p4 -140 -380 0 0
    p5 1050 -20 1 0
    p6 450 -20 1 0
    p7 1400 -300 0 0
    p8 -140 -90 0 0
    p9 -4400 -150 0 0
    p10 -3800 -150 0 0
    p11 -3200 -150 0 0
    p12 640 -380 0 0
    p13 750 80 3 0
    p14 1120 -140 0 0
    p15 -2410 -480 0 1
} {
    place $name $x $y $rotation $flip
}

text "Cm1, 20 pF sets the unity-gain frequency with gm1" -190 -70
text "matches Cm1 on the other side" -1440 -110
text "2 uA, gm2 high against the fold noise" 850 -395
text "lvt for tail room at vcm, 400 um2 for V1" 620 -150
text "fold sinks 1.5 uA, long for flicker, 1 um fingers as in vbn" 1260 30
text "fold cascodes" 1260 -150
text "long mirror, low gm for V1 and little channel-length modulation" 290 -420 1
text "refresh drives" -4220 -240
text "refresh, charge on chop1" -2240 -170
text "share on chop2" -1605 -220
text "50 fF, 2.5 nS leak per side" -2040 -110
text "reset clamp" -1790 -355
foreach x {1815 2015 2215 2415 2615} {
    text "estimated wire load" $x -50
}
text weyra_gm2 -4500 -700

wire -4500 -560 2700 -560 vdd
wire -4500 200 2700 200 vss

# folded cascode, f_n branch on the left and f_p branch on the right
place M8 320 -460 0 1
place M9 1180 -460
place M1 730 -380
place M3 580 -220
place M2 920 -220 0 1
place M7 320 -140 0 1
place M6 1180 -140
place M5 320 40 0 1
place M4 1180 40
wire 300 -490 300 -560 vdd
wire 1200 -490 1200 -560 vdd
wire 300 70 300 200 vss
wire 1200 70 1200 200 vss
wire 300 -460 270 -460 vdd
wire 270 -460 270 -560 vdd
wire 1200 -460 1230 -460 vdd
wire 1230 -460 1230 -560 vdd
wire 300 -140 270 -140 vss
wire 270 -140 270 200 vss
wire 300 40 270 40 vss
wire 1200 -140 1230 -140 vss
wire 1230 -140 1230 200 vss
wire 1200 40 1230 40 vss
wire 340 -460 1160 -460 y
wire 360 -460 360 -400 y
wire 360 -400 300 -400 y
wire 750 -410 750 -560 vdd
wire 750 -380 780 -380 vdd
wire 780 -380 780 -430 vdd
wire 780 -430 750 -430 vdd
wire 640 -380 710 -380 vbp
wire 750 -350 750 -300 tail
wire 600 -300 900 -300 tail
wire 600 -250 600 -300 tail
wire 900 -250 900 -300 tail
wire 600 -220 630 -220 tail
wire 630 -220 630 -300 tail
wire 900 -220 870 -220 tail
wire 870 -220 870 -300 tail
wire 560 -220 520 -220 n1_n
wire 940 -220 980 -220 n1_p
wire 600 -190 600 -60 f_n
wire 600 -60 300 -60 f_n
wire 900 -190 900 -60 f_p
wire 900 -60 1200 -60 f_p
wire 300 -430 300 -170 y
wire 300 -110 300 10 f_n
wire 1200 -430 1200 -170 x
wire 1200 -110 1200 10 f_p
wire 340 -140 380 -140 vcn
wire 1160 -140 1120 -140 vcn
wire 340 40 1160 40 vbn
wire 750 40 750 80 vbn
wire 450 -60 450 -20 f_n
wire 1050 -60 1050 -20 f_p
wire 1200 -300 1400 -300 x
label 360 -400 y 1
label 750 -300 tail 1
label 520 -220 n1_n
label 980 -220 n1_p 1
label 380 -140 vcn 1

# wire loads
foreach {name x net} {
    Cwire_n1_p 1800 n1_p
    Cwire_n1_n 2000 n1_n
    Cwire_f_p 2200 f_p
    Cwire_f_n 2400 f_n
    Cwire_x 2600 x
} {
    place $name $x -100
    wire $x -200 $x -130 $net
    wire $x -70 $x 200 vss
    label $x -200 $net
}

# refresh and clamp switches, p side at -2350 and n side at -1100
set y -260
set yc -380
set yv -480
foreach {x refresh share clamp hold cap r n1} {
    -2350 M22 M24 M26 C3 C2 r_p n1_p
    -1100 M23 M25 M27 C4 C1 r_n n1_n
} {
    place $refresh [+ $x 100] [- $y 20] 1 0
    place $share [+ $x 700] [- $y 20] 3 1
    place $clamp [+ $x 500] [- $yc 20] 1 0
    place $hold [+ $x 300] [+ $y 100]
    place $cap [+ $x 900] [+ $y 100]
    wire $x $y [+ $x 70] $y vcm
    wire $x $yc [+ $x 470] $yc vcm
    wire $x $yv $x $y vcm
    wire [+ $x 130] $y [+ $x 670] $y $r
    wire [+ $x 730] $y [+ $x 900] $y $n1
    wire [+ $x 530] $yc [+ $x 900] $yc $n1
    wire [+ $x 900] $yc [+ $x 900] $y $n1
    wire [+ $x 900] $yc [+ $x 960] $yc $n1
    wire [+ $x 900] $y [+ $x 900] [+ $y 70] $n1
    wire [+ $x 100] $y [+ $x 100] 200 vss
    wire [+ $x 700] $y [+ $x 700] 200 vss
    wire [+ $x 500] $yc [+ $x 500] 200 vss
    wire [+ $x 300] $y [+ $x 300] [+ $y 40] $r
    wire [+ $x 300] [+ $y 40] [+ $x 300] [+ $y 70] $r
    wire [+ $x 300] [+ $y 130] [+ $x 300] 200 vss
    wire [+ $x 100] [- $y 40] [+ $x 100] [- $y 70] c1_on
    wire [+ $x 700] [- $y 40] [+ $x 700] [- $y 70] c2_on
    wire [+ $x 500] [- $yc 40] [+ $x 500] [- $yc 70] cl_on
    label [+ $x 100] [- $y 70] c1_on
    label [+ $x 700] [- $y 70] c2_on
    label [+ $x 500] [- $yc 70] cl_on
    label [+ $x 300] [+ $y 40] $r
}
wire -2350 $yv -1100 $yv vcm
wire -2410 $yv -2350 $yv vcm
wire -1450 [+ $y 130] -1450 200 vss
wire -200 [+ $y 130] -200 [+ $y 170] out
wire -200 [+ $y 170] -140 [+ $y 170] out

# refresh drives, two inverters a signal
foreach {x pmos1 nmos1 pmos2 nmos2 a middle out} {
    -4400 M10 M11 M12 M13 chop1 c1_n c1_on
    -3800 M14 M15 M16 M17 chop2 c2_n c2_on
    -3200 M18 M19 M20 M21 clear cl_n cl_on
} {
    place $pmos1 [+ $x 120] -300
    place $nmos1 [+ $x 120] 0
    place $pmos2 [+ $x 360] -300
    place $nmos2 [+ $x 360] 0
    foreach {column gate} [list [+ $x 120] $a [+ $x 360] $middle] {
        wire [+ $column 20] -330 [+ $column 20] -560 vdd
        wire [+ $column 20] -300 [+ $column 50] -300 vdd
        wire [+ $column 50] -300 [+ $column 50] -560 vdd
        wire [+ $column 20] 30 [+ $column 20] 200 vss
        wire [+ $column 20] 0 [+ $column 50] 0 vss
        wire [+ $column 50] 0 [+ $column 50] 200 vss
        wire [- $column 20] -300 [- $column 40] -300 $gate
        wire [- $column 40] -300 [- $column 40] 0 $gate
        wire [- $column 40] 0 [- $column 20] 0 $gate
    }
    wire [+ $x 140] -270 [+ $x 140] -30 $middle
    wire [+ $x 380] -270 [+ $x 380] -30 $out
    wire $x -150 [+ $x 80] -150 $a
    wire [+ $x 140] -150 [+ $x 230] -150 $middle
    wire [+ $x 230] -150 [+ $x 320] -150 $middle
    wire [+ $x 380] -150 [+ $x 460] -150 $out
    label [+ $x 230] -150 $middle
    label [+ $x 460] -150 $out 1
}

emit
