source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*
namespace path ::tcl::mathop

set draw::vdd -900
set draw::vss 400
set vdd $draw::vdd
set vss $draw::vss

place p1 -100 $vdd 0 1
place p2 -100 $vss 0 1
wire -100 $vdd 13100 $vdd vdd
wire -100 $vss 13100 $vss vss

chopper_driver

# integrate and shuffle timing
inverter 3300 M29 M30 integrate int_n
inverter 3520 M31 M32 int_n int_on
place p9 3200 -100
wire 3200 -100 3260 -100 integrate
wire 3320 -150 3480 -150 int_n
label 3400 -150 int_n
wire 3540 -200 3620 -200 int_on
label 3620 -200 int_on 1
text "local drives" 3360 -600
inverter 3800 M33 M34 shuffle sh_n
place p10 3700 -100
wire 3700 -100 3760 -100 shuffle
wire 3820 -200 3900 -200 sh_n
label 3900 -200 sh_n 1
set x [nor 4200 M66 M35 M67 M36 cross sh_n shp sh_on]
text "shuffle waits for cross to fall" [+ $x 110] -490
inverter 4800 M37 M38 rr_en bypass
place p12 4700 -100
wire 4700 -100 4760 -100 rr_en
wire 4820 -200 4900 -200 bypass
label 4900 -200 bypass 1
inverter 5020 M39 M40 clear clear_n
place p11 4940 -100
wire 4940 -100 4980 -100 clear
wire 5040 -200 5120 -200 clear_n
label 5120 -200 clear_n 1
nand 5400 M41 M42 M43 M44 clear_n rr_en tie1 tie
text "tie = clear or not rr_en" 5340 -560 1
set x [nor3 6200 M60 M68 M61 M62 M69 M63 integrate done_n sh_on rs1 rs2 restore]
text "restore = gap after the shuffle" [+ $x 110] -730
set x [nor3 7000 M78 M79 M80 M81 M82 M83 int_on shuffle done cr1 cr2 cross]
text "cross = gap before the shuffle, after integrate has opened" [+ $x 110] -730
set x [nor 7900 M70 M71 M72 M73 integrate done_n dl1 done]
text "shuffle-done latch, set by shuffle, cleared by integrate" [+ $x 110] -490
nor 8700 M74 M75 M76 M77 shuffle done dl2 done_n

# ripple reduction, p plates on the left column and n plates on the right
set xp 9900
set xn 11100
set xc [expr {($xp + $xn) / 2}]
place M57 [- $xc 20] -800
pfet_rail $xc -800
wire $xc -770 $xc -740 ctail
place p13 [- $xc 100] -800
wire [- $xc 100] -800 [- $xc 40] -800 vbp
text "0.25 uA, twice its 4/4 share" [+ $xc 60] -810
wire [- $xp 30] -740 [+ $xn 30] -740 ctail
label $xc -740 ctail 1
place M58 [- $xp 20] -680
place M59 [+ $xn 20] -680 0 1
text "0.85/16 for 0.6 uS at ff_hot, strong inversion over +-0.2 V" [+ $xp 120] -700
text "top of each Cs to the bottom of the other: keeps the difference, clears the sum" [+ $xp 300] -560
text "integrate switches" [+ $xp 70] -545
text "22 pF, correction gain near 1.3 per frame" [+ $xp 100] -350
text "shuffle switches" [- $xp 290] -400
text "bypass with ripple reduction off" [- $xp 280] -255
text "gm_c gates to vsh" [- $xp 560] -140
text "hold, 0.5 pF" [- $xp 290] -50
text "bottom plates back to vcm before Cs returns, so n1 pays no charge" [+ $xp 60] 80

# d points from each column toward the middle and f mirrors the n side
foreach {side x d f a sample share cap bypass shuffle restore gate hold tie integrate top bottom pin_a} [list \
    p $xp 1 0 a_p M45 M49 C1 M53 M51 M64 gc_p C3 M55 M47 cs_pt cs_pb p3 \
    n $xn -1 1 a_n M46 M50 C2 M54 M52 M65 gc_n C4 M56 M48 cs_nt cs_nb p4] {
    set opposite [expr {1 - $f}]

    # correction pair
    wire $x -710 $x -740 ctail
    wire $x -680 [expr {$x + 30*$d}] -680 ctail
    wire [expr {$x + 30*$d}] -680 [expr {$x + 30*$d}] -740 ctail
    wire $x -650 $x -560 $a
    wire $x -600 [expr {$x + 100*$d}] -600 $a
    place $pin_a [expr {$x + 100*$d}] -600 0 $f

    # integrate switch
    place $sample [expr {$x - 20*$d}] -530 0 $f
    wire [expr {$x - 40*$d}] -530 [expr {$x - 70*$d}] -530 int_on
    label [expr {$x - 70*$d}] -530 int_on $f
    wire $x -530 [expr {$x + 30*$d}] -530 vss
    label [expr {$x + 30*$d}] -530 vss $opposite
    wire $x -500 $x -370 $top
    label $x [expr {$side eq "p" ? -420 : -395}] $top $opposite
    place $cap $x -340 0 $f

    # shuffle switch to the gm_c gate and its hold capacitor
    if {$side eq "p"} {
        place $share [- $x 180] -470 1 0
    } else {
        place $share [+ $x 180] -470 3 1
    }
    wire [expr {$x - 150*$d}] -450 $x -450 $top
    wire [expr {$x - 180*$d}] -490 [expr {$x - 180*$d}] -510 sh_on
    label [expr {$x - 180*$d}] -510 sh_on $f
    wire [expr {$x - 180*$d}] -450 [expr {$x - 180*$d}] -425 vss
    label [expr {$x - 180*$d}] -425 vss 1
    set gate_column [expr {$x - 300*$d}]
    wire [expr {$x - 210*$d}] -450 $gate_column -450 $gate
    wire $gate_column -680 $gate_column -130 $gate
    wire $gate_column -680 [expr {$x - 40*$d}] -680 $gate
    label $gate_column -550 $gate $f
    place $hold $gate_column -100
    wire $gate_column -70 $gate_column $vss vss
    if {$side eq "p"} {
        place $tie [- $x 400] -270 1 0
    } else {
        place $tie [+ $x 400] -270 3 1
    }
    wire [expr {$x - 370*$d}] -250 $gate_column -250 $gate
    wire [expr {$x - 400*$d}] -290 [expr {$x - 400*$d}] -310 tie
    label [expr {$x - 400*$d}] -310 tie $f
    wire [expr {$x - 400*$d}] -250 [expr {$x - 400*$d}] -225 vss
    label [expr {$x - 400*$d}] -225 vss 1
    wire [expr {$x - 430*$d}] -250 [expr {$x - 480*$d}] -250 vsh
    label [expr {$x - 480*$d}] -250 vsh $f

    # bypass across the plates
    set bypass_column [expr {$x - 100*$d}]
    place $bypass [expr {$x - 120*$d}] -340 0 $f
    wire $x -400 $bypass_column -400 $top
    wire $bypass_column -400 $bypass_column -370 $top
    wire $bypass_column -310 $bypass_column -280 $bottom
    wire $bypass_column -280 $x -280 $bottom
    wire [expr {$x - 140*$d}] -340 [expr {$x - 160*$d}] -340 bypass
    label [expr {$x - 160*$d}] -340 bypass $f
    wire $bypass_column -340 [expr {$x - 70*$d}] -340 vss
    label [expr {$x - 70*$d}] -340 vss $opposite

    # bottom plate switches
    wire $x -310 $x 0 $bottom
    label $x -100 $bottom $opposite
    if {$side eq "p"} {
        place $shuffle [+ $x 150] -270 3 1
        place $restore [+ $x 150] -70 3 1
    } else {
        place $shuffle [- $x 150] -270 1 0
        place $restore [- $x 150] -70 1 0
    }
    set switch_column [expr {$x + 150*$d}]
    foreach {y control net pin} {-250 sh_on vsh p15 -50 restore vcm p14} {
        wire $x $y [expr {$x + 120*$d}] $y $bottom
        wire [expr {$x + 180*$d}] $y [expr {$x + 230*$d}] $y $net
        if {$side eq "p"} {
            place $pin [+ $x 230] $y
        } else {
            label [- $x 230] $y $net
        }
        wire $switch_column [- $y 40] $switch_column [- $y 60] $control
        label $switch_column [- $y 60] $control $f
        wire $switch_column $y $switch_column [+ $y 25] vss
        label $switch_column [+ $y 25] vss 1
    }

    # integrate switch to the chopper
    place $integrate [expr {$x - 20*$d}] 30 0 $f
    wire [expr {$x - 40*$d}] 30 [expr {$x - 70*$d}] 30 int_on
    label [expr {$x - 70*$d}] 30 int_on $f
    wire $x 30 [expr {$x + 30*$d}] 30 vss
    label [expr {$x + 30*$d}] 30 vss $opposite
    wire $x 60 $x 120 b_$side
    label $x 120 b_$side $f
}

# cross switches, the one crossing of the two sides
place M84 [+ $xp 300] -470 3 1
place M85 [- $xn 300] -440 1 0
wire $xp -450 [+ $xp 270] -450 cs_pt
wire [+ $xp 330] -450 [- $xc 20] -450 cs_nb
wire [- $xc 20] -450 [- $xc 20] -130 cs_nb
wire [- $xc 20] -130 $xn -130 cs_nb
wire [- $xn 270] -420 $xn -420 cs_nt
wire [- $xn 330] -420 [+ $xc 20] -420 cs_pb
wire [+ $xc 20] -420 [+ $xc 20] -150 cs_pb
wire [+ $xc 20] -150 $xp -150 cs_pb
wire [+ $xp 300] -490 [+ $xp 300] -510 cross
label [+ $xp 300] -510 cross
wire [- $xn 300] -460 [- $xn 300] -480 cross
label [- $xn 300] -480 cross
wire [+ $xp 300] -450 [+ $xp 300] -425 vss
label [+ $xp 300] -425 vss 1
wire [- $xn 300] -420 [- $xn 300] -395 vss
label [- $xn 300] -395 vss 1

# output chopper
foreach {xk device top bottom gate} {
    11900 M25 b_p n1_p pa_d
    12200 M27 b_p n1_n pb_d
    12500 M26 b_n n1_n pa_d
    12800 M28 b_n n1_p pb_d
} {
    place $device $xk -150
    wire [+ $xk 20] -180 [+ $xk 20] -260 $top
    wire [+ $xk 20] -120 [+ $xk 20] [expr {$bottom eq "n1_n" ? -40 : 0}] $bottom
    wire [- $xk 20] -150 [- $xk 60] -150 $gate
    label [- $xk 60] -150 $gate
    wire [+ $xk 20] -150 [+ $xk 60] -150 vss
    label [+ $xk 60] -150 vss 1
}
wire 11850 -260 12220 -260 b_p
label 11850 -260 b_p
wire 12520 -260 12890 -260 b_n
label 12890 -260 b_n 1
wire 12220 -40 12520 -40 n1_n
wire 12370 -40 12370 -350 n1_n
wire 12370 -350 13000 -350 n1_n
place p6 13000 -350
wire 11920 0 12820 0 n1_p
wire 12820 0 13000 0 n1_p
place p5 13000 0
text "output chopper, nmos alone near vcm" 11850 -420
text weyra_rrn -100 -1030

emit
