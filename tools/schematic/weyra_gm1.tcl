source [file join [file dirname [info script]] draw.tcl]
namespace import draw::*
namespace path ::tcl::mathop

set vdd $draw::vdd
set vss $draw::vss

place p1 -100 $vdd 0 1
place p2 -100 $vss 0 1
wire -100 $vdd 9100 $vdd vdd
wire -100 $vss 9100 $vss vss

chopper_driver

# input chopper, the cross-coupling sits in the bus order
set y0 -150
foreach {xk nmos pmos bus node nmos_gate pmos_gate} {
    3300 M25 M26 inp g_p pa_d pa_n
    3800 M31 M32 inp g_n pb_d pb_n
    4300 M27 M28 inn g_n pa_d pa_n
    4800 M29 M30 inn g_p pb_d pb_n
} {
    place $nmos $xk $y0
    place $pmos [+ $xk 260] $y0 2 1
    foreach x [list [+ $xk 20] [+ $xk 280]] {
        wire $x [- $y0 30] $x [- $y0 60] $bus
        wire $x [+ $y0 30] $x [+ $y0 60] $node
    }
    wire [+ $xk 20] [- $y0 60] [+ $xk 280] [- $y0 60] $bus
    wire [+ $xk 150] [- $y0 60] [+ $xk 150] [- $y0 110] $bus
    wire [+ $xk 20] [+ $y0 60] [+ $xk 280] [+ $y0 60] $node
    wire [+ $xk 150] [+ $y0 60] [+ $xk 150] [+ $y0 [expr {$node eq "g_p" ? 150 : 110}]] $node
    wire [- $xk 20] $y0 [- $xk 60] $y0 $nmos_gate
    label [- $xk 60] $y0 $nmos_gate
    wire [+ $xk 240] $y0 [+ $xk 200] $y0 $pmos_gate
    label [+ $xk 200] $y0 $pmos_gate
    wire [+ $xk 20] $y0 [+ $xk 110] $y0 vss
    label [+ $xk 110] $y0 vss 1
    wire [+ $xk 280] $y0 [+ $xk 340] $y0 vdd
    label [+ $xk 340] $y0 vdd 1
}
wire 3200 [- $y0 110] 3950 [- $y0 110] inp
place p3 3200 [- $y0 110] 0 1
wire 3200 [- $y0 200] 4450 [- $y0 200] inn
wire 4450 [- $y0 200] 4450 [- $y0 110] inn
wire 4450 [- $y0 110] 4950 [- $y0 110] inn
place p4 3200 [- $y0 200] 0 1
wire 3950 [+ $y0 110] 4450 [+ $y0 110] g_n
label 4200 [+ $y0 110] g_n
wire 3450 [+ $y0 150] 4950 [+ $y0 150] g_p
label 4200 [+ $y0 150] g_p
text "input chopper, small for charge injection" 3300 [- $y0 260]

# everything from the core on is drawn 1200 to the right
set draw::shift 1200

# gm1 core
set xl 4400
set xr 4800
place M33 4580 -520
pfet_rail 4600 -520
wire 4600 -490 4600 -450 tail
place p10 4500 -520
wire 4500 -520 4560 -520 vbp
text "7 uA, gm1 against the load noise" 4700 -530
wire [- $xl 30] -450 [+ $xr 30] -450 tail
label 4600 -450 tail 1
place M34 [+ $xl 20] -380 0 1
place M35 [- $xr 20] -380
wire $xl -410 $xl -450 tail
wire $xr -410 $xr -450 tail
wire $xl -380 [- $xl 30] -380 tail
wire [- $xl 30] -380 [- $xl 30] -450 tail
wire $xr -380 [+ $xr 30] -380 tail
wire [+ $xr 30] -380 [+ $xr 30] -450 tail
wire [+ $xl 40] -380 [+ $xl 80] -380 g_p
label [+ $xl 80] -380 g_p 1
wire [- $xr 40] -380 [- $xr 80] -380 g_n
label [- $xr 80] -380 g_n
text "200 um2 for 0.55 mV sigma, near weak inversion" [- $xl 60] -390 1
wire $xl -350 $xl -290 d_n
label $xl -330 d_n 1
wire $xr -350 $xr -290 d_p
label $xr -330 d_p

# input cascodes
place M36 [+ $xl 20] -260 0 1
place M37 [- $xr 20] -260
wire $xl -260 [- $xl 30] -260 d_n
wire [- $xl 30] -260 [- $xl 30] -320 d_n
wire [- $xl 30] -320 $xl -320 d_n
wire $xr -260 [+ $xr 30] -260 d_p
wire [+ $xr 30] -260 [+ $xr 30] -320 d_p
wire [+ $xr 30] -320 $xr -320 d_p
wire [+ $xl 40] -260 [- $xr 40] -260 vcp
place p11 4600 -220 3 0
wire 4600 -260 4600 -220 vcp
text "lvt cascode keeps the pair saturated at vicm 0" [- $xl 60] -270 1
wire $xl -230 $xl -110 a_n
wire $xr -230 $xr -110 a_p
wire $xl -170 [- $xl 100] -170 a_n
place p6 [- $xl 100] -170 0 1
wire $xr -170 [+ $xr 100] -170 a_p
place p5 [+ $xr 100] -170

# load cascodes and loads
place M38 [+ $xl 20] -80 0 1
place M39 [- $xr 20] -80
wire [+ $xl 40] -80 [- $xr 40] -80 vcn
place p12 4600 -40 3 0
wire 4600 -80 4600 -40 vcn
text "load cascodes" [- $xl 60] -90 1
wire $xl -50 $xl 50 s_n
label $xl 0 s_n 1
wire $xr -50 $xr 50 s_p
label $xr 0 s_p
place M40 [+ $xl 20] 80 0 1
place M41 [- $xr 20] 80
wire [+ $xl 40] 80 [- $xr 40] 80 hold
label 4600 80 hold
text "L of 10 for flicker, W/L for saturation at ff_hot" [- $xl 60] 70 1
wire $xl 110 $xl $vss vss
wire $xr 110 $xr $vss vss
wire $xl -80 [- $xl 30] -80 vss
wire [- $xl 30] -80 [- $xl 30] $vss vss
wire $xl 80 [- $xl 30] 80 vss
wire $xr -80 [+ $xr 30] -80 vss
wire [+ $xr 30] -80 [+ $xr 30] $vss vss
wire $xr 80 [+ $xr 30] 80 vss

# common-mode sense
set s 300
place M42 [+ 5470 $s] -500 0 1
place M57 [+ 5630 $s] -500
wire [+ 5450 $s] -530 [+ 5450 $s] $vdd vdd
wire [+ 5650 $s] -530 [+ 5650 $s] $vdd vdd
wire [+ 5450 $s] -500 [+ 5420 $s] -500 vdd
wire [+ 5420 $s] -500 [+ 5420 $s] $vdd vdd
wire [+ 5650 $s] -500 [+ 5680 $s] -500 vdd
wire [+ 5680 $s] -500 [+ 5680 $s] $vdd vdd
wire [+ 5490 $s] -500 [+ 5610 $s] -500 vbp
label [+ 5550 $s] -500 vbp
wire [+ 5450 $s] -470 [+ 5450 $s] -380 ct
wire [+ 5650 $s] -470 [+ 5650 $s] -380 ct
text "common-mode sense, 0.5 uA" [+ 5380 $s] -510 1
text "gm_c tail share, holds nodes a on vcm" [+ 5760 $s] -510
wire [+ 5220 $s] -380 [+ 5880 $s] -380 ct
label [+ 5550 $s] -380 ct 1
place M43 [+ 5270 $s] -300 0 1
place M45 [+ 5430 $s] -300
place M44 [+ 5670 $s] -300 0 1
place M46 [+ 5830 $s] -300
foreach x {5250 5450 5650 5850} {
    wire [+ $x $s] -330 [+ $x $s] -380 ct
}
foreach {x d} {5250 -30 5450 30 5650 -30 5850 30} {
    wire [+ $x $s] -300 [+ $x $d $s] -300 ct
    wire [+ $x $d $s] -300 [+ $x $d $s] -380 ct
}
wire [+ 5290 $s] -300 [+ 5310 $s] -300 a_p
label [+ 5310 $s] -300 a_p 1
wire [+ 5410 $s] -300 [+ 5390 $s] -300 a_n
label [+ 5390 $s] -300 a_n
wire [+ 5690 $s] -300 [+ 5810 $s] -300 vcm
place p13 [+ 5750 $s] -260 3 0
wire [+ 5750 $s] -300 [+ 5750 $s] -260 vcm
text "sense pair, low W/L keeps the crossover below the hold node pole" [+ 5160 $s] -310 1
foreach {a b net} {5250 5450 sense 5650 5850 cmfb} {
    wire [+ $a $s] -270 [+ $a $s] -220 $net
    wire [+ $b $s] -270 [+ $b $s] -220 $net
    wire [+ $a $s] -220 [+ $b $s] -220 $net
}

# cascoded diodes
place M55 [+ 5330 $s] 0
place M47 [+ 5330 $s] 150
wire [+ 5350 $s] -220 [+ 5350 $s] -30 sense
label [+ 5350 $s] -160 sense
wire [+ 5350 $s] 30 [+ 5350 $s] 120 sense_d
label [+ 5350 $s] 75 sense_d 1
wire [+ 5350 $s] 180 [+ 5350 $s] $vss vss
wire [+ 5350 $s] 0 [+ 5380 $s] 0 vss
wire [+ 5380 $s] 0 [+ 5380 $s] $vss vss
wire [+ 5350 $s] 150 [+ 5380 $s] 150 vss
wire [+ 5310 $s] 0 [+ 5290 $s] 0 vcn
label [+ 5290 $s] 0 vcn
wire [+ 5310 $s] 150 [+ 5250 $s] 150 sense
wire [+ 5250 $s] 150 [+ 5250 $s] -100 sense
wire [+ 5250 $s] -100 [+ 5350 $s] -100 sense
place M56 [+ 5770 $s] 0 0 1
place M48 [+ 5770 $s] 150 0 1
wire [+ 5750 $s] -220 [+ 5750 $s] -30 cmfb
label [+ 5750 $s] -160 cmfb 1
wire [+ 5750 $s] 30 [+ 5750 $s] 120 cmfb_d
label [+ 5750 $s] 75 cmfb_d
wire [+ 5750 $s] 180 [+ 5750 $s] $vss vss
wire [+ 5750 $s] 0 [+ 5720 $s] 0 vss
wire [+ 5720 $s] 0 [+ 5720 $s] $vss vss
wire [+ 5750 $s] 150 [+ 5720 $s] 150 vss
wire [+ 5790 $s] 0 [+ 5810 $s] 0 vcn
label [+ 5810 $s] 0 vcn 1
wire [+ 5790 $s] 150 [+ 5850 $s] 150 cmfb
wire [+ 5850 $s] 150 [+ 5850 $s] -100 cmfb
wire [+ 5850 $s] -100 [+ 5750 $s] -100 cmfb
text "cascodes give the diodes the load drain voltage" [+ 5870 $s] -10
text "unit of the loads, one fourteenth of their current" [+ 5870 $s] 140

# hold switch
inverter 6700 M49 M50 integrate int_n
inverter 6920 M51 M52 int_n int_on
place p9 6600 -150
wire 6600 -150 6660 -150 integrate
wire 6720 -150 6880 -150 int_n
label 6800 -150 int_n
text "hold drive" 6760 -600
wire 6940 -330 7200 -330 int_on
wire 7200 -330 7200 -290 int_on
label 7070 -330 int_on
place M53 7200 -270 3 1
place M54 7450 -270 3 1
wire 7100 -250 7170 -250 cmfb
label 7100 -250 cmfb
wire 7200 -250 7200 -170 vss
label 7200 -170 vss 1
wire 7450 -250 7450 -170 vss
label 7450 -170 vss 1
wire 7230 -250 7420 -250 hold
wire 7480 -250 7510 -250 hold
wire 7510 -250 7510 -130 hold
wire 7510 -130 7340 -130 hold
wire 7340 -130 7340 -250 hold
wire 7450 -290 7450 -330 int_n
label 7450 -330 int_n
place C1 7300 -100
wire 7300 -250 7300 -130 hold
label 7300 -160 hold
wire 7300 -70 7300 $vss vss
text "holds the load gates while Cs is away, the loop has no pole to spare then" 7110 -400
text "dummy takes back the hold switch charge" 7530 -260
text "0.2 pF, small beside the load gates for the same pole" 7320 -50

set draw::shift 0
text weyra_gm1 -100 -780

emit
