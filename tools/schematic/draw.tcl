namespace eval draw {
    namespace path ::tcl::mathop
    namespace export place text wire label emit pfet_rail nfet_rail nor nor3 nand inverter chopper_driver

    variable vdd -650
    variable vss 300
    variable shift 0
    variable places {}
    variable texts {}
    variable raw {}
    variable labels 0
}

proc draw::place {name x y {rotation 0} {flip 0}} {
    variable shift
    variable places
    lappend places "C $name [+ $x $shift] $y $rotation $flip"
}

proc draw::text {words x y {flip 0}} {
    variable shift
    variable texts
    lappend texts "T $words|[+ $x $shift] $y $flip"
}

proc draw::wire {x1 y1 x2 y2 net} {
    variable shift
    variable raw
    lappend raw "N [+ $x1 $shift] $y1 [+ $x2 $shift] $y2 {lab=$net}"
}

proc draw::label {x y net {flip 0}} {
    variable shift
    variable raw
    variable labels
    incr labels
    lappend raw "C {devices/lab_pin.sym} [+ $x $shift] $y 0 $flip {name=l$labels lab=$net}"
}

proc draw::emit {} {
    variable places
    variable texts
    variable raw
    puts [join [list {*}$places {*}$texts RAW {*}$raw] \n]
}

# source and body to the rail, x is the source and drain column
proc draw::pfet_rail {x y} {
    variable vdd
    wire $x [- $y 30] $x $vdd vdd
    wire $x $y [+ $x 30] $y vdd
    wire [+ $x 30] $y [+ $x 30] $vdd vdd
}

proc draw::nfet_rail {x y} {
    variable vss
    wire $x [+ $y 30] $x $vss vss
    wire $x $y [+ $x 30] $y vss
    wire [+ $x 30] $y [+ $x 30] $vss vss
}

# two-input nor, -mirror 1 flips the b pmos and -pin puts a pin on input a
proc draw::nor {x0 pmos_a pmos_b nmos_a nmos_b a b middle out args} {
    set options [dict merge {-mirror 0 -pin {}} $args]
    set x [+ $x0 160]
    set gate_a [- $x0 40]
    set gate_b [+ $x0 100]

    place $pmos_a [+ $x0 140] -480
    if {[dict get $options -mirror]} {
        place $pmos_b [+ $x0 140] -360 2 1
    } else {
        place $pmos_b [+ $x0 140] -360
    }
    place $nmos_a $x0 150
    place $nmos_b [+ $x0 140] 150

    pfet_rail $x -480
    wire $x -360 [+ $x 30] -360 vdd
    wire [+ $x 30] -360 [+ $x 30] -480 vdd
    wire $x -450 $x -390 $middle
    label $x -420 $middle 1
    wire $x -330 $x 120 $out
    wire [+ $x0 20] 120 [+ $x0 20] 80 $out
    wire [+ $x0 20] 80 $x 80 $out
    wire $x -200 [+ $x 80] -200 $out
    label [+ $x 80] -200 $out 1
    nfet_rail [+ $x0 20] 150
    nfet_rail $x 150

    wire [+ $x0 120] -480 $gate_a -480 $a
    wire $gate_a -480 $gate_a 150 $a
    wire $gate_a 150 [- $x0 20] 150 $a
    set pin [dict get $options -pin]
    if {$pin ne ""} {
        place $pin [- $x0 100] -100
        wire [- $x0 100] -100 $gate_a -100 $a
    } else {
        label $gate_a -100 $a
    }
    wire [+ $x0 120] -360 $gate_b -360 $b
    wire $gate_b -360 $gate_b 150 $b
    wire $gate_b 150 [+ $x0 120] 150 $b
    label $gate_b -100 $b
    return $x
}

proc draw::inverter {x pmos nmos a out} {
    place $pmos $x -480
    place $nmos $x 150
    pfet_rail [+ $x 20] -480
    nfet_rail [+ $x 20] 150
    wire [+ $x 20] -450 [+ $x 20] 120 $out
    wire [- $x 20] -480 [- $x 40] -480 $a
    wire [- $x 40] -480 [- $x 40] 150 $a
    wire [- $x 40] 150 [- $x 20] 150 $a
}

proc draw::nor3 {x0 p1 p2 p3 n1 n2 n3 a b c m1 m2 out} {
    set x [+ $x0 160]

    place $p1 [+ $x0 140] -720
    place $p2 [+ $x0 140] -600
    place $p3 [+ $x0 140] -480
    pfet_rail $x -720
    foreach y {-600 -480} {
        wire $x $y [+ $x 30] $y vdd
        wire [+ $x 30] $y [+ $x 30] [- $y 120] vdd
    }
    wire $x -690 $x -630 $m1
    label $x -660 $m1 1
    wire $x -570 $x -510 $m2
    label $x -540 $m2 1
    foreach y {-720 -600 -480} gate [list $a $b $c] {
        wire [+ $x0 120] $y [+ $x0 90] $y $gate
        label [+ $x0 90] $y $gate
    }

    foreach column [list [- $x0 300] [- $x0 80] [+ $x0 140]] nmos [list $n1 $n2 $n3] gate [list $a $b $c] {
        place $nmos $column 150
        nfet_rail [+ $column 20] 150
        wire [- $column 20] 150 [- $column 50] 150 $gate
        label [- $column 50] 150 $gate
        wire [+ $column 20] 120 [+ $column 20] 80 $out
    }
    wire $x -450 $x 80 $out
    wire [- $x0 280] 80 $x 80 $out
    wire $x -200 [+ $x 80] -200 $out
    label [+ $x 80] -200 $out 1
    return $x
}

proc draw::nand {x0 pmos_a pmos_b nmos_a nmos_b a b middle out} {
    variable vss
    set left [+ $x0 20]
    set right [+ $x0 220]

    place $pmos_a $x0 -480
    place $pmos_b [+ $x0 200] -480
    place $nmos_a [+ $x0 200] 30
    place $nmos_b [+ $x0 200] 150
    pfet_rail $left -480
    pfet_rail $right -480

    wire $left -450 $left -420 $out
    wire $left -420 $right -420 $out
    wire $right -450 $right 0 $out
    wire $right 60 $right 120 $middle
    label $right 90 $middle 1
    wire $right 180 $right $vss vss
    wire $right 30 [+ $x0 250] 30 vss
    wire [+ $x0 250] 30 [+ $x0 250] $vss vss
    wire $right 150 [+ $x0 250] 150 vss
    foreach {column y gate} [list [- $x0 20] -480 $a [+ $x0 180] -480 $b [+ $x0 180] 30 $a [+ $x0 180] 150 $b] {
        wire $column $y [- $column 30] $y $gate
        label [- $column 30] $y $gate
    }
    wire $right -200 [+ $x0 300] -200 $out
    label [+ $x0 300] -200 $out 1
}

# phase latch and switch drives of a chopper, the same in weyra_gm1 and weyra_rrn
proc draw::chopper_driver {} {
    # phase latch
    set x [nor 100 M1 M2 M3 M4 chop2 qb qa q -mirror 1 -pin p8]
    text "phase latch, set by chop1" [expr {$x + 110}] -490
    set x [nor 600 M5 M6 M7 M8 chop1 q qc qb -pin p7]
    text "reset by chop2" [expr {$x + 110}] -490
    set x [nor 1100 M9 M10 M11 M12 qb pb_d pa1 pa]
    text break-before-make [expr {$x + 110}] -490
    nor 1600 M13 M14 M15 M16 q pa_d pb1 pb

    # switch drives
    foreach {x pmos nmos a out} {
        2200 M17 M18 pa pa_n
        2420 M19 M20 pa_n pa_d
        2700 M21 M22 pb pb_n
        2920 M23 M24 pb_n pb_d
    } {
        inverter $x $pmos $nmos $a $out
    }
    text drives 2260 -600
    label 2160 -100 pa
    wire 2220 -150 2380 -150 pa_n
    label 2300 -150 pa_n
    wire 2440 -200 2520 -200 pa_d
    label 2520 -200 pa_d 1
    label 2660 -100 pb
    wire 2720 -150 2880 -150 pb_n
    label 2800 -150 pb_n
    wire 2940 -200 3020 -200 pb_d
    label 3020 -200 pb_d 1
}
