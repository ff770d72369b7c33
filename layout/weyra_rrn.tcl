# outside the devices m2 runs only vertical and m3 only horizontal, and in the
# Cs array m4 runs only vertical, so wires of different nets meet only where a
# via is placed on purpose

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
drc off
snap internal

# drawing, in um
proc u {v} { format %.3fum $v }
proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0,$x1)}]] [u [expr {min($y0,$y1)}]] \
        [u [expr {max($x0,$x1)}]] [u [expr {max($y0,$y1)}]]
    paint $layer
}
proc hwire {layer y x0 x1 w} { rect $layer $x0 [expr {$y-$w/2}] $x1 [expr {$y+$w/2}] }
proc vwire {layer x y0 y1 w} { rect $layer [expr {$x-$w/2}] $y0 [expr {$x+$w/2}] $y1 }
proc pad {layers x y w h} {
    foreach layer $layers { rect $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }
}
proc mcon {x y} { pad li $x $y 0.17 0.17; pad mcon $x $y 0.17 0.17; pad m1 $x $y 0.23 0.29 }
proc via1 {x y} { pad {m1 m2} $x $y 0.26 0.36; pad via1 $x $y 0.26 0.26 }
proc via2 {x y} { pad m2 $x $y 0.28 0.38; pad m3 $x $y 0.38 0.38; pad via2 $x $y 0.28 0.28 }
proc via3 {x y} { pad {m3 m4} $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
proc mark {net layer x y} {
    box values [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $net c $layer
}
proc pin {net layer x y} {
    mark $net $layer $x $y
    port make
}

# channel tracks
# a pin drops on m2 to its net's m3 track, and the track spans all the drops of the net
proc ty {chan net} { dict get $::channel $chan $net }
proc drop {net x ypin chan} {
    set y [ty $chan $net]
    via1 $x $ypin
    vwire m2 $x $ypin $y 0.2
    via2 $x $y
    lappend ::span($chan,$net) $x
}
proc hop {net x chan0 chan1} {
    set y0 [ty $chan0 $net]
    set y1 [ty $chan1 $net]
    via2 $x $y0
    vwire m2 $x $y0 $y1 0.2
    via2 $x $y1
    lappend ::span($chan0,$net) $x
    lappend ::span($chan1,$net) $x
}
proc tie {net x chan} {
    via2 $x [ty $chan $net]
    lappend ::span($chan,$net) $x
}
proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key ,] chan net
        set xs [lsort -real $::span($key)]
        set x0 [expr {min([lindex $xs 0]-0.19, [lindex $xs end]-0.4)}]
        hwire m3 [ty $chan $net] $x0 [expr {max([lindex $xs end]+0.19, $x0+0.8)}] 0.4
    }
}

# device cells
proc device {name model w l nf args} {
    load weyra_rrn_$name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf] $args]
    sky130::sky130_fd_pr__${model}_draw $p
    set gtp [expr {[string match p* $model] ? 0.32 : 0.275}]
    # widen the gate pads of short devices, because the generator's fail the m1 area rule
    if {$l < 0.3 && [dict get $p viagate] != 0} {
        foreach side {-1 1} {
            set y [expr {$side*($w/2.0 + $gtp)}]
            rect m1 -0.2 [expr {$y-0.115}] 0.2 [expr {$y+0.115}]
        }
    }
    set ::dev($name) [dict create gate [expr {$w/2.0 + $gtp}]]
}
proc mim {name w l} {
    load weyra_rrn_$name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
}
proc geo {name key} { dict get $::dev($name) $key }
proc place {name x y {orient 0}} {
    load weyra_rrn
    getcell weyra_rrn_$name $orient child 0 0 parent [u $x] [u $y]
}

device logp pfet_01v8 1 0.15 1 guard 0 viagate 0
device logn nfet_01v8 0.5 0.15 1 guard 0 viagate 0
device sw nfet_01v8 0.5 0.15 1 guard 0
device swx nfet_01v8 1 0.15 1 guard 0
device gmc pfet_01v8_lvt 0.85 16 1 viagr 100
device tail pfet_01v8 1 4 1 viagl 100
set unit 52.5
set dummy 5.0
mim cs $unit $unit
mim side $dummy $unit
mim end $unit $dummy
mim corner $dummy $dummy
mim hold 16 16
load weyra_rrn

# the p half is drawn above y = 0 and mirrored below with p and n swapped
set swap {a_p a_n gc_p gc_n b_p b_n n1_p n1_n cs_pt cs_nt cs_pb cs_nb}
proc side {net s} {
    if {$s > 0} { return $net }
    foreach {p n} $::swap {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    return $net
}
proc half {s} { expr {$s > 0 ? "p" : "n"} }

# track heights of the p half
set heights {
    c {cs_pt 4.7 cs_pb 3.9}
    s {n1_n 8.8 b_p 8.8 a_p 8.8 n1_p 9.6 gc_p 9.6 vcm 10.4 vsh 11.2 vss 12.0}
    g {int_on 12.8 sh_on 13.6 bypass 14.4 restore 15.2 cross 16.0 tie 16.8 pa_d 17.6 pb_d 18.4}
}
set channel [dict create low {vdd -20.1 ctail -29.9}]
foreach s {1 -1} {
    foreach {chan nets} $heights {
        set name [expr {$chan eq "c" ? "c" : "$chan[half $s]"}]
        foreach {net y} $nets { dict set channel $name [side $net $s] [expr {$s*$y}] }
    }
}

# switch rows and CHOUT
# x, left strip, right strip, gate, and whether the n half turns the device over
set yrow 6.4
set bank {
     0.0 n1_n  b_p   pb_d    0
     2.0 n1_p  b_p   pa_d    0
     4.4 b_p   cs_pb int_on  0
     6.4 vsh   cs_pb sh_on   0
     8.4 vcm   cs_pb restore 0
    10.4 cs_pt cs_pb bypass  0
    12.4 cs_pt cs_nb cross   1
    14.4 cs_pt a_p   int_on  0
    16.4 cs_pt gc_p  sh_on   0
    18.4 vsh   gc_p  tie     0
}
foreach s {1 -1} {
    set h [half $s]
    set y [expr {$s*$yrow}]
    foreach {x left right gate turn} $bank {
        set cell [expr {$gate eq "cross" ? "swx" : "sw"}]
        place $cell $x $y
        set pins [list [side $left $s] [side $right $s]]
        if {$turn && $s < 0} { set pins [lreverse $pins] }
        foreach net $pins dir {-1 1} {
            set xs [expr {$x + 0.22*$dir}]
            if {[string match cs_* $net]} {
                drop $net $xs $y c
            } else {
                set xj [expr {$x + 0.6*$dir}]
                hwire m1 $y $xs $xj 0.36
                drop $net $xj $y s$h
            }
        }
        drop $gate $x [expr {$s*($yrow + [geo $cell gate] + 0.1)}] g$h
    }

    # substrate ties beside the row
    set ytap [expr {$s*7.8}]
    rect psd -0.9 [expr {$ytap-0.205}] 19.9 [expr {$ytap+0.205}]
    rect psc -0.78 [expr {$ytap-0.085}] 19.78 [expr {$ytap+0.085}]
    rect li -0.86 [expr {$ytap-0.17}] 19.86 [expr {$ytap+0.17}]
    rect mcon -0.78 [expr {$ytap-0.085}] 19.78 [expr {$ytap+0.085}]
    rect m1 -0.9 [expr {$ytap-0.2}] 19.9 [expr {$ytap+0.2}]
    drop vss 19.6 $ytap s$h
}

# the halves join left of the rows, clear of the cs tracks
foreach {net x} {n1_n -1.2 n1_p -2.0 vsh -3.4 vcm -4.2} { hop $net $x sp sn }
# n1_n runs as far left as n1_p, so both carry the same length of wire
foreach chan {sp sn} { lappend span($chan,n1_n) -2.0 }

# gm_c pair and hold capacitors, halves mirrored
set xgm 29.5
foreach s {1 -1} {
    set h [half $s]
    set y [expr {$s*$yrow}]
    place gmc $xgm $y
    drop [side a_p $s] [expr {$xgm - 8.145}] $y s$h
    drop [side gc_p $s] 24.0 [expr {$y + $s*([geo gmc gate] + 0.05)}] s$h
    hwire m1 $y [expr {$xgm + 8.145}] [expr {$xgm + 8.715}] 0.23
    place hold $xgm [expr {$s*19.6}] [expr {$s > 0 ? 0 : "v"}]
    set ygc [ty s$h [side gc_p $s]]
    via3 26.0 $ygc
    vwire m4 26.0 $ygc [expr {$s*11.9}] 0.5
    lappend span(s$h,[side gc_p $s]) 26.0
    lappend span(s$h,vss) 21.0
}
via1 [expr {$xgm + 8.715}] -$yrow
drop ctail [expr {$xgm + 8.715}] $yrow low

# gm_c tail
set xt 8.0
set yt -23.4
place tail $xt $yt
hwire m1 $yt [expr {$xt - 2.715}] [expr {$xt - 2.145}] 0.23
drop vdd [expr {$xt - 2.715}] $yt low
drop ctail [expr {$xt + 2.145}] $yt low
set yg [expr {$yt - [geo tail gate] - 0.05}]
via1 $xt $yg
vwire m2 $xt $yg [expr {$yg - 1.0}] 0.2

# local logic
# column: pfet strips, nfet strips, gate, kind
# a, m and b make a NOR (output strap on b), na and nb a NAND
set ylog -27.4
set yn [expr {$ylog + 1.6}]
set yp [expr {$ylog + 5.6}]
set yv [expr {$ylog + 7.3}]
set columns {
    {pb_d vdd pb_d vss pb_n inv}
    {pb_n vdd pb_n vss pb inv}
    {vdd pb1 pb vss q a}
    {pb1 pb vss pb pa_d b}
    {vdd qa q vss chop2 a}
    {qa q vss q qb b}
    {vdd qc qb vss chop1 a}
    {qc qb vss qb q b}
    {vdd pa1 pa vss qb a}
    {pa1 pa vss pa pb_d b}
    {pa_n vdd pa_n vss pa inv}
    {pa_d vdd pa_d vss pa_n inv}
    {int_n vdd int_n vss integrate inv}
    {int_on vdd int_on vss int_n inv}
    {vdd dl1 done vss integrate a}
    {dl1 done vss done done_n b}
    {vdd dl2 done_n vss shuffle a}
    {dl2 done_n vss done_n done b}
    {vdd rs1 restore vss integrate a}
    {rs1 rs2 vss restore done_n m}
    {rs2 restore vss restore sh_on b}
    {vdd cr1 cross vss int_on a}
    {cr1 cr2 vss cross shuffle m}
    {cr2 cross vss cross done b}
    {sh_n vdd sh_n vss shuffle inv}
    {vdd shp sh_on vss cross a}
    {shp sh_on vss sh_on sh_n b}
    {bypass vdd bypass vss rr_en inv}
    {clear_n vdd clear_n vss clear inv}
    {tie vdd tie tie1 clear_n na}
    {vdd tie tie1 vss rr_en nb}
}
set gap {}
foreach k {0 1 2 3 4} { lappend gap [expr {$ylog + 2.5 + 0.55*$k}] }
set xcol {}
foreach column $columns {
    set x [expr {-58.5 + 1.6*[llength $xcol]}]
    lappend xcol $x
    lassign $column pl pr nl nr gate kind
    place logp $x $yp
    place logn $x $yn
    foreach {net dx} [list $pl -0.22 $pr 0.22] {
        if {$net eq "vdd"} { vwire m1 [expr {$x+$dx}] $yp $yv 0.23 }
    }
    foreach {net dx} [list $nl -0.22 $nr 0.22] {
        if {$net eq "vss"} { vwire m1 [expr {$x+$dx}] $ylog $yn 0.23 }
    }
    rect li [expr {$x-0.085}] [expr {$yn+0.525}] [expr {$x+0.085}] [expr {$yp-0.82}]
    switch $kind {
        inv - na { vwire m1 [expr {$x-0.22}] $yn $yp 0.23 }
        a { set first $x }
        m {
            hwire m1 $yp [expr {$x-1.38}] [expr {$x-0.22}] 0.23
            via1 [expr {$x+0.22}] $yn
        }
        b {
            vwire m1 [expr {$x+0.22}] $yn $yp 0.23
            hwire m1 $yp [expr {$x-1.38}] [expr {$x-0.22}] 0.23
            via1 [expr {$first-0.22}] $yn
            via1 [expr {$x+0.22}] $yn
            hwire m2 $yn [expr {$first-0.22}] [expr {$x+0.22}] 0.2
        }
        nb {
            hwire m1 $yn [expr {$x-1.38}] [expr {$x-0.22}] 0.23
            via1 [expr {$x-1.82}] [expr {$yp+0.3}]
            via1 [expr {$x+0.22}] [expr {$yp+0.3}]
            hwire m2 [expr {$yp+0.3}] [expr {$x-1.82}] [expr {$x+0.22}] 0.2
        }
    }
}

# gap wiring: net, track, then column and pin (g gate, l or r strap)
set wires {
    pb_n 0 {0 g 1 l}  pb 0 {1 g 3 r}  chop2 0 {4 g}  chop1 0 {6 g}  pa 0 {9 r 10 g}
    int_n 0 {12 l 13 g}  done_n 0 {15 g 17 r 19 g}  sh_on 0 {20 g 26 r}  rr_en 0 {27 g 30 g}
    q 1 {2 g 5 r 7 g}  pa_n 1 {10 l 11 g}  integrate 1 {12 g 14 g 18 g}  cross 1 {23 r 25 g}
    clear_n 1 {28 l 29 g}
    pa_d 2 {3 g 11 l}  int_on 2 {13 l 21 g}  sh_n 2 {24 l 26 g}  clear 2 {28 g}
    pb_d 3 {0 l 9 g}  done 3 {15 r 17 g 23 g}
    qb 4 {5 g 7 r 8 g}  shuffle 4 {16 g 22 g 24 g}
}
foreach {net t pins} $wires {
    set y [lindex $gap $t]
    set xs {}
    foreach {c pin} $pins {
        set x [lindex $xcol $c]
        switch $pin {
            l { set xp [expr {$x-0.22}] }
            r { set xp [expr {$x+0.22}] }
            g {
                set side [expr {[lindex $columns $c 5] eq "b" ? -1 : 1}]
                set xp [expr {$x+0.3*$side}]
                rect li [expr {$x-0.085*$side}] [expr {$y-0.085}] [expr {$xp+0.085*$side}] [expr {$y+0.085}]
                mcon $xp $y
            }
        }
        via1 $xp $y
        lappend xs $xp
    }
    set xs [lsort -real $xs]
    hwire m2 $y [lindex $xs 0] [lindex $xs end] 0.2
    if {$net in {chop1 chop2 integrate shuffle clear rr_en}} {
        via2 $xp $y
        vwire m3 $xp [expr {$ylog-1.6}] $y 0.4
        pin $net m3 $xp [expr {$ylog-1.4}]
    }
}

# rails and taps
set x0 [expr {[lindex $xcol 0]-1.2}]
set x1 [expr {[lindex $xcol end]+1.2}]
rect nwell [expr {$x0-0.4}] [expr {$ylog+4.4}] [expr {$x1+0.4}] [expr {$yv+0.6}]
foreach {y diff cont} [list $ylog psd psc $yv nsd nsc] {
    rect $diff $x0 [expr {$y-0.205}] $x1 [expr {$y+0.205}]
    rect $cont [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect li [expr {$x0+0.04}] [expr {$y-0.17}] [expr {$x1-0.04}] [expr {$y+0.17}]
    rect mcon [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect m1 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
}
set xvss [expr {$x0-1.5}]
via1 [expr {$x0+0.3}] $ylog
via2 [expr {$x0+0.3}] $ylog
via2 $xvss $ylog
hwire m3 $ylog [expr {$x0+0.3}] $xvss 0.4
vwire m2 $xvss [expr {$ylog-0.5}] [ty sp vss] 0.6
tie vss $xvss sn
tie vss $xvss sp
via1 [expr {$x1-0.3}] $yv
tie vdd [expr {$x1-0.3}] low

# drives leave the logic up into the n gate tracks and hop to the p ones left of the rows
set drives {pb_d 0 l  pa_d 11 l  int_on 13 l  restore 20 r  cross 23 r  sh_on 26 r  bypass 27 l  tie 29 l}
set k 0
foreach {net c pin} $drives {
    set x [expr {[lindex $xcol $c] + ($pin eq "l" ? -0.22 : 0.22)}]
    drop $net $x [expr {$yp+0.3}] gn
    hop $net [expr {-5.2 - 0.6*$k}] gn gp
    incr k
}

# Cs array, ABBA over BAAB in units of a quarter, with a ring of dummies
# the lower row is turned by 180 degrees, so the array maps onto itself with p and n swapped
proc stub {net x y w} {
    set yc [ty c $net]
    vwire m4 $x $y $yc $w
    via3 $x $yc
    lappend ::span(c,$net) $x
}
set plates {A {cs_pt cs_pb} B {cs_nt cs_nb}}
set space 4.0
set hx [expr {$unit/2 + 0.93}]
set hy [expr {$unit/2 + 0.2}]
set dx [expr {$dummy/2 + 0.93}]
set dy [expr {$dummy/2 + 0.2}]
set ycs [expr {8.2 + $unit/2}]
set xdl [expr {$xgm + 8.93 + 1.3 + $dx}]
set xcs {}
foreach c {0 1 2 3} { lappend xcs [expr {$xdl + $dx + $space + $hx + $c*(2*$hx + $space)}] }
set xdr [expr {[lindex $xcs end] + $hx + $space + $dx}]
set yd [expr {$ycs + $hy + $space + $dy}]
foreach x $xcs label {A B B A} {
    foreach s {1 -1} {
        set y [expr {$s*$ycs}]
        set cap [expr {$s > 0 ? $label : ($label eq "A" ? "B" : "A")}]
        lassign [dict get $plates $cap] top bottom
        place cs $x $y [expr {$s > 0 ? 0 : 180}]
        stub $top [expr {$x + 10.0*$s}] [expr {$y - ($unit/2 - 0.295)*$s}] 0.5
        stub $bottom [expr {$x + ($unit/2 + 0.67)*$s}] [expr {$y - ($unit/2 + 0.04)*$s}] 0.48
    }
}

# the four tracks end together, so that p and n carry the same wire
set xend [tcl::mathfunc::max {*}$span(c,cs_pt) {*}$span(c,cs_pb) {*}$span(c,cs_nt) {*}$span(c,cs_nb)]
foreach net {cs_pt cs_pb cs_nt cs_nb} { lappend span(c,$net) $xend }

# dummies, both plates on vss through one m4 ring, open where the tracks enter
foreach s {1 -1} {
    set o [expr {$s > 0 ? 0 : 180}]
    foreach x [list $xdl $xdr] { place side $x [expr {$s*$ycs}] $o }
    foreach x $xcs { place end $x [expr {$s*$yd}] $o }
    foreach x [list $xdl $xdr] { place corner $x [expr {$s*$yd}] $o }
    rect m4 [expr {$xdl-$dx}] [expr {$s*($yd-$dy)}] [expr {$xdr+$dx}] [expr {$s*($yd+$dy)}]
    rect m4 [expr {$xdl-$dx}] [expr {$s*($ycs-$hy)}] [expr {$xdl+$dx}] [expr {$s*$yd}]
    rect m4 [expr {$xgm+8.43}] [expr {$s*13.8}] [expr {$xdl-$dx+0.5}] [expr {$s*23.8}]
}
rect m4 [expr {$xdr-$dx}] [expr {-$yd}] [expr {$xdr+$dx}] $yd

tracks

# ports
pin vdd m3 0.0 [ty low vdd]
pin vss m2 $xvss 0.0
pin a_p m3 20.0 [ty sp a_p]
pin a_n m3 20.0 [ty sn a_n]
pin n1_p m3 0.0 [ty sp n1_p]
pin n1_n m3 0.0 [ty sn n1_n]
pin vbp m2 $xt [expr {$yg - 0.9}]
pin vcm m3 -3.0 [ty sp vcm]
pin vsh m3 -3.0 [ty sp vsh]

# the correction bench reads the gm_c gates by these names
mark gc_p m3 22.0 [ty sp gc_p]
mark gc_n m3 22.0 [ty sn gc_n]

gds write [file join $out weyra_rrn.gds]
