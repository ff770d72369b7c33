# outside the devices m2 runs only vertical and m3 only horizontal, so wires of
# different nets meet only where a via is placed on purpose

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
proc pin {net layer x y} {
    box values [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $net c $layer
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
    load weyra_gm1_$name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l nf $nf] $args]
    sky130::sky130_fd_pr__${model}_draw $p
    set m [dict get $p m]
    set gtp [expr {[string match p* $model] ? 0.32 : 0.275}]
    set dx [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
    # widen the gate pads of short devices, because the generator's fail the m1 area rule
    if {$l < 0.3 && [dict get $p viagate] != 0} {
        for {set i 0} {$i < $m} {incr i} {
            foreach side {-1 1} {
                set y [expr {($i - ($m-1)/2.0)*($w + 2*$gtp + 0.54) + $side*($w/2.0 + $gtp)}]
                rect m1 -0.2 [expr {$y-0.115}] 0.2 [expr {$y+0.115}]
            }
        }
    }
    set ::dev($name) [dict create nf $nf dx $dx gate [expr {$w/2.0 + $gtp}] \
        dy [expr {$w + 2*$gtp + 0.54}] m $m \
        rx [expr {(($nf-1)*$dx + $dx + 0.29 + 0.85)/2}] \
        ry [expr {(($m-1)*($w + 2*$gtp + 0.54) + $w + 2*$gtp + 0.33 + 0.69)/2}]]
}
proc geo {name key} { dict get $::dev($name) $key }
proc sx {name j} { expr {($j - [geo $name nf]/2.0) * [geo $name dx]} }
proc fx {name j} { expr {($j + 0.5 - [geo $name nf]/2.0) * [geo $name dx]} }
proc uy {name i} { expr {($i - ([geo $name m]-1)/2.0) * [geo $name dy]} }
proc place {name x y {orient 0}} {
    load weyra_gm1
    getcell weyra_gm1_$name $orient child 0 0 parent [u $x] [u $y]
}

device logp pfet_01v8 1 0.15 1 guard 0 viagate 0
device logn nfet_01v8 0.5 0.15 1 guard 0 viagate 0
device tgp pfet_01v8 0.5 0.15 1 viagl 100 viagr 100
device tgn nfet_01v8 0.5 0.15 1 viagl 100 viagr 100
device pair pfet_01v8 10 2.5 10 viagb 100
device tail pfet_01v8 4 4 7 m 3 viagt 100
device trim pfet_01v8_hvt 0.42 14 1 viagt 100
device pcas pfet_01v8_lvt 10 1 2 viagb 100
device ncas nfet_01v8 2 1 2 viagt 100
set load_length 10
device load nfet_01v8_lvt 0.84 $load_length 1 m 17 viagr 100
device sense pfet_01v8_lvt 0.7 6 4 viagb 100
device ndio nfet_01v8 0.42 1.5 1 m 2 viagl 100
device sw nfet_01v8 0.5 0.15 1 viagl 100
device swd nfet_01v8 0.42 0.15 1 viagr 100
load weyra_gm1_hold -silent
box values 0 0 0 0
set hold_side 10
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $hold_side l $hold_side]]
load weyra_gm1

# track heights
set channel [dict create \
    drv {pb_d 8.3 pa_d 9.1 pb_n 9.9 pa_n 10.7 vss 11.5} \
    tg {g_p 16.4 g_n 16.4 inp 17.2 inn 18.0} \
    q1 {d_p 19.6 d_n 20.4 tail 21.2} \
    mid {g_p 35.0 g_n 35.8} \
    q2 {tail 49.6 d_n 50.4 d_p 51.2} \
    top {vdd 69.3 vbp 70.1 ct 70.9 d_n 71.7 d_p 71.7} \
    cas {vcp 85.9 vcn 86.7} \
    ld {vss 92.9 s_n 93.7 s_p 94.5} \
    cm {vss 132.6 hold 133.4 cmfb 134.2 cmfb_d 135.0 a_p 135.8 a_n 136.6 ct 137.4 vcm 138.2 vcn 139.0} \
    cs {sense 159.1 sense_d 159.9 int_n 160.7 int_on 161.5}]

set xvss -27.0
set xvdd 27.0

# chopper driver and integrate inverters
# column: pfet strips, nfet strips, gate, kind (a and b make a NOR, its output strap on b)
set ynmos 1.6
set ypmos 5.6
set yvdd 7.3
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
}
set gap {2.5 3.05 3.6 4.15 4.7}
set xcol {}
foreach column $columns {
    set c [llength $xcol]
    set x [expr {-10.4 + 1.6*$c}]
    lappend xcol $x
    lassign $column pl pr nl nr gate kind
    place logp $x $ypmos
    place logn $x $ynmos
    foreach {net dx} [list $pl -0.22 $pr 0.22] {
        if {$net eq "vdd"} { vwire m1 [expr {$x+$dx}] $ypmos $yvdd 0.23 }
    }
    foreach {net dx} [list $nl -0.22 $nr 0.22] {
        if {$net eq "vss"} { vwire m1 [expr {$x+$dx}] 0 $ynmos 0.23 }
    }
    rect li [expr {$x-0.085}] [expr {$ynmos+0.525}] [expr {$x+0.085}] [expr {$ypmos-0.82}]
    switch $kind {
        inv { vwire m1 [expr {$x-0.22}] $ynmos $ypmos 0.23 }
        b {
            vwire m1 [expr {$x+0.22}] $ynmos $ypmos 0.23
            hwire m1 $ypmos [expr {$x-1.38}] [expr {$x-0.22}] 0.23
            via1 [expr {$x-1.82}] $ynmos
            via1 [expr {$x+0.22}] $ynmos
            hwire m2 $ynmos [expr {$x-1.82}] [expr {$x+0.22}] 0.2
        }
    }
}

# gap wiring: net, track, then column and pin (g gate, l or r strap), or x and a riser
set wires {
    pb_n 0 {0 g 1 l}  pb 0 {1 g 3 r}  chop2 0 {4 g}  chop1 0 {6 g}  pa 0 {9 r 10 g}  int_n 0 {12 l 13 g x 25.8}
    q 1 {2 g 5 r 7 g}  pa_n 1 {10 l 11 g}  integrate 1 {12 g}  int_on 1 {13 l x 25.2}
    pa_d 2 {3 g 11 l}
    pb_d 3 {0 l 9 g}
    qb 4 {5 g 7 r 8 g}
}
foreach {net t pins} $wires {
    set y [lindex $gap $t]
    set xs {}
    foreach {c pin} $pins {
        if {$c eq "x"} {
            lappend xs $pin
            continue
        }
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
    if {$net in {chop1 chop2 integrate}} {
        via2 $xp $y
        vwire m3 $xp -1.6 $y 0.4
        pin $net m3 $xp -1.4
    }
}

# rails and taps
set x0 [expr {[lindex $xcol 0]-1.2}]
set x1 [expr {[lindex $xcol end]+1.2}]
rect nwell [expr {$x0-0.4}] 4.4 [expr {$x1+0.4}] [expr {$yvdd+0.6}]
foreach {y diff cont} [list 0 psd psc $yvdd nsd nsc] {
    rect $diff $x0 [expr {$y-0.205}] $x1 [expr {$y+0.205}]
    rect $cont [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect li [expr {$x0+0.04}] [expr {$y-0.17}] [expr {$x1-0.04}] [expr {$y+0.17}]
    rect mcon [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
    rect m1 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
}
foreach {x y xriser} [list [expr {$x0+0.3}] 0 $xvss [expr {$x1-0.3}] $yvdd $xvdd] {
    via1 $x $y
    via2 $x $y
    via2 $xriser $y
    hwire m3 $y $x $xriser 0.4
}

# drive lines
foreach {c net} {0 pb_d 1 pb_n 10 pa_n 11 pa_d} {
    drop $net [expr {[lindex $xcol $c]-0.22}] [expr {$ypmos+0.3}] drv
}

# the hold switch drives leave on the right to keep them off g_p and g_n
foreach {net x t} {int_n 25.8 0 int_on 25.2 1} {
    vwire m2 $x [lindex $gap $t] [ty cs $net] 0.2
    tie $net $x cs
}

# input chopper, halves mirrored about x = 0
set ytg 14.9
set tg {
    tgn -6.53 inp g_p pa_d   tgn -4.95 g_p inn pb_d   tgp -2.37 inp g_p pa_n   tgp -0.79 g_p inn pb_n
    tgp 0.79 inp g_n pb_n    tgp 2.37 g_n inn pa_n    tgn 4.95 inp g_n pb_d    tgn 6.53 g_n inn pa_d
}
foreach {cell x left right gate} $tg {
    place $cell $x $ytg
    drop $left [expr {$x-0.22}] $ytg tg
    drop $right [expr {$x+0.22}] $ytg tg
    set yg [expr {$ytg - [geo $cell gate] - 0.1}]
    drop $gate $x $yg drv
}
foreach x {-7.32 7.32} { drop vss $x $ytg drv }
foreach x {-3.16 3.16} {
    via1 $x $ytg
    vwire m2 $x $yvdd $ytg 0.2
    via1 $x $yvdd
}
tie vss $xvss drv

# gm1 pair, ABBA over BAAB with dummies
set yq1 28.0
set yq2 42.6
set rows [list $yq1 {t t d_n t d_p t d_p t d_n t t} {t g_p g_p g_n g_n g_n g_n g_p g_p t} \
               $yq2 {t t d_p t d_n t d_n t d_p t t} {t g_n g_n g_p g_p g_p g_p g_n g_n t}]
foreach {y strips gates} $rows {
    place pair 0 $y
    set out_side [expr {$y == $yq1 ? -1 : 1}]
    set chan [expr {$y == $yq1 ? "q1" : "q2"}]
    foreach net $strips j {0 1 2 3 4 5 6 7 8 9 10} {
        set net [expr {$net eq "t" ? "tail" : $net}]
        drop $net [sx pair $j] [expr {$y + 4.8*$out_side}] $chan
    }
    foreach net $gates j {0 1 2 3 4 5 6 7 8 9} {
        if {$net eq "t"} {
            drop tail [fx pair $j] [expr {$y + [geo pair gate]*$out_side}] $chan
        } else {
            drop $net [expr {[fx pair $j] + 0.6*$out_side}] [expr {$y - [geo pair gate]*$out_side}] mid
        }
    }
    drop tail 0.9 [expr {$y + [geo pair ry]*$out_side}] $chan
}
rect nwell [expr {-[geo pair rx]-0.265}] $yq1 [expr {[geo pair rx]+0.265}] $yq2
foreach {net x} {tail -17.0 d_n -16.2 tail 17.0 d_p 16.2} { hop $net $x q1 q2 }
foreach {net x} {g_p -15.4 g_n 15.4} { hop $net $x tg mid }
foreach {net x} {d_n -16.2 d_p 16.2} { hop $net $x q2 top }

# tail sources and the CMFB source
# each strip or gate column is one m2 line, split where the top row changes net
proc column {x ys low high} {
    foreach y $ys { via1 $x $y }
    lassign $ys y0 y1 y2
    vwire m2 $x $y0 [expr {$low eq $high ? $y2 : $y1}] 0.2
    if {$low eq "tail"} { drop tail $x $y0 q2 }
    if {$high ne "tail"} { drop $high $x $y2 top }
}
set ytail 60.5
place tail 0 $ytail
set ys {}
foreach i {0 1 2} { lappend ys [expr {$ytail + [uy tail $i]}] }
set ygs {}
foreach y $ys { lappend ygs [expr {$y + [geo tail gate]}] }
foreach j {0 1 2 3 4 5 6 7} low {vdd vdd tail vdd tail vdd tail tail} high {vdd vdd tail vdd tail vdd ct ct} {
    column [sx tail $j] $ys $low $high
}
foreach j {0 1 2 3 4 5 6} low {vdd vbp vbp vbp vbp vbp tail} high {vdd vbp vbp vbp vbp vbp ct} {
    column [expr {[fx tail $j]+0.6}] $ygs $low $high
}
drop vdd -1.0 [expr {$ytail + [geo tail ry]}] top
tie vdd $xvdd top

# trim source beside the tail, turned upright in the free column right of it
# the source strip joins the ring under the end of the gate contact
set xtrim 20.0
place trim $xtrim $ytail 90
set ystrip [expr {[geo trim dx]/2.0}]
drop ct $xtrim [expr {$ytail + $ystrip}] top
rect m1 [expr {$xtrim - 0.21}] [expr {$ytail - $ystrip - 0.47}] [expr {$xtrim + 1.155}] [expr {$ytail - $ystrip - 0.115}]
drop vdd [expr {$xtrim + 1.04}] [expr {$ytail + $ystrip - 0.4}] top
drop vbp [expr {$xtrim + 0.53}] $ytail top

# cascodes, right side mirrored
set ypc 78.4
set ync 89.7
foreach {side dnet anet snet} {-1 d_n a_n s_n 1 d_p a_p s_p} {
    set x [expr {8.0*$side}]
    place pcas $x $ypc [expr {$side > 0 ? "h" : 0}]
    place ncas $x $ync [expr {$side > 0 ? "h" : 0}]
    foreach j {0 2} {
        drop $dnet [expr {$x + [sx pcas $j]}] [expr {$ypc - 4.8}] top
        drop $snet [expr {$x + [sx ncas $j]}] [expr {$ync + 0.8}] ld
    }
    via1 [expr {$x + [sx pcas 0]}] [expr {$ypc - [geo pcas ry]}]
    foreach j {0 1} {
        drop vcp [expr {$x + [fx pcas $j]}] [expr {$ypc + [geo pcas gate]}] cas
        drop vcn [expr {$x + [fx ncas $j]}] [expr {$ync - [geo ncas gate] - 0.05}] cas
    }
    via1 $x [expr {$ypc + 4.8}]
    vwire m2 $x [expr {$ypc + 4.8}] [expr {$ync - 0.8}] 0.2
    via1 $x [expr {$ync - 0.8}]
    drop $anet $x [expr {$ync + 0.8}] cm
    drop vss [expr {$x - 0.645*$side}] [expr {$ync + [geo ncas ry]}] ld
}

# interdigitated loads and CMFB diodes
set yload 113.45
set units {
    -1 {dum s_n s_p s_n s_p s_n s_p s_n s_p s_n s_p s_n s_p s_n s_p sense_d dum}
     1 {dum s_p s_n s_p s_n s_p s_n s_p s_n s_p s_n s_p s_n s_p s_n cmfb_d dum}
}
set bus [dict create s_n {-23.0 23.6} s_p {-23.6 23.0} sense_d {-24.2 0} cmfb_d {0 24.2}]
set half [expr {$load_length/2.0}]
foreach {side nets} $units {
    set xc [expr {11.5*$side}]
    place load $xc $yload [expr {$side > 0 ? "h" : 0}]
    set xd [expr {$xc + ($half + 0.145)*$side}]
    set xs [expr {$xc - ($half + 0.145)*$side}]
    set last {}
    foreach net $nets i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        set y [expr {$yload + [uy load $i]}]
        set yg [expr {$y + [geo load gate]}]
        hwire m1 $y $xs [expr {$xc - ($half + 0.83)*$side}] 0.23
        if {$net eq "dum"} {
            rect m1 [expr {$xd - 0.115*$side}] [expr {$y - 0.21}] [expr {$xs + 0.115*$side}] [expr {$yg + 0.115}]
            continue
        }
        set xb [lindex [dict get $bus $net] [expr {$side > 0}]]
        hwire m1 $y $xd $xb 0.23
        via1 $xb $y
        dict set last $net $y
        if {$net in {sense_d cmfb_d}} {
            set gate [expr {$net eq "sense_d" ? "sense" : "cmfb"}]
            set xg [expr {$xc + 2.5*$side}]
            via1 $xg $yg
            vwire m2 $xg $yg [ty [expr {$gate eq "sense" ? "cs" : "cm"}] $gate] 0.2
            tie $gate $xg [expr {$gate eq "sense" ? "cs" : "cm"}]
        } else {
            via1 $xc $yg
        }
    }
    vwire m2 $xc [expr {$yload + [uy load 1] + [geo load gate]}] [ty cm hold] 0.2
    tie hold $xc cm
    foreach net {s_n s_p} {
        set xb [lindex [dict get $bus $net] [expr {$side > 0}]]
        vwire m2 $xb [ty ld $net] [dict get $last $net] 0.2
        tie $net $xb ld
    }
    set net [expr {$side < 0 ? "sense_d" : "cmfb_d"}]
    set chan [expr {$side < 0 ? "cs" : "cm"}]
    set xb [lindex [dict get $bus $net] [expr {$side > 0}]]
    vwire m2 $xb [dict get $last $net] [ty $chan $net] 0.2
    tie $net $xb $chan
    drop vss [expr {$xc - ($half + 0.715)*$side}] [expr {$yload + [uy load 0]}] ld
}
foreach {net x} {ct -0.4 vcn 0.4} { hop $net $x [expr {$net eq "ct" ? "top" : "cas"}] cm }
tie vss $xvss ld

# CMFB sense pair
set ysense 141.1
set xsense -13.3
place sense $xsense $ysense
foreach j {0 1 2 3 4} net {sense ct cmfb ct sense} {
    set x [expr {$xsense + [sx sense $j]}]
    if {$net eq "sense"} {
        drop sense $x [expr {$ysense + 0.17}] cs
    } else {
        drop $net $x [expr {$ysense - 0.17}] cm
    }
}
foreach j {0 1 2 3} net {a_n vcm vcm a_p} {
    drop $net [expr {$xsense + [fx sense $j]}] [expr {$ysense - [geo sense gate]}] cm
}
drop ct [expr {$xsense - 4.7}] [expr {$ysense - [geo sense ry]}] cm

# cascodes of the diodes, XM56 below XM55
set ydio 141.5
set xdio 2.4
place ndio $xdio $ydio
set y0 [expr {$ydio + [uy ndio 0]}]
set y1 [expr {$ydio + [uy ndio 1]}]
set g [geo ndio gate]
drop cmfb [expr {$xdio - 0.895}] $y0 cm
drop cmfb_d [expr {$xdio + 0.895}] $y0 cm
drop sense [expr {$xdio - 0.895}] $y1 cs
drop sense_d [expr {$xdio + 0.895}] $y1 cs
drop vcn [expr {$xdio + 0.4}] [expr {$y0 - $g - 0.05}] cm
rect m1 [expr {$xdio - 0.4}] [expr {$y0 + $g - 0.115}] [expr {$xdio + 0.4}] [expr {$y1 - $g + 0.115}]
drop vss [expr {$xdio - [geo ndio rx]}] $ydio cm

# hold switch and its dummy
set ysw 141.1
set xsw [expr {$xdio + 3.0}]
set xswd [expr {$xsw + 1.58}]
place sw $xsw $ysw
place swd $xswd $ysw
drop cmfb [expr {$xsw - 0.22}] $ysw cm
drop hold [expr {$xsw + 0.22}] $ysw cm
hwire m1 $ysw [expr {$xsw + 0.22}] [expr {$xswd + 0.22}] 0.23
drop int_on $xsw [expr {$ysw + [geo sw gate] + 0.1}] cs
drop int_n $xswd [expr {$ysw + [geo swd gate] + 0.1}] cs
drop vss [expr {$xsw - 0.79}] $ysw cm

# hold capacitor
# its m2 drop must stay clear of the a_p drop at x = 8, which runs up to the same channel
set xcap 16.5
set ycap 148.1
place hold $xcap $ycap
set xh [expr {$xcap - $hold_side/2.0 - 2.5}]
rect m4 $xh [expr {$ycap - 0.3}] [expr {$xcap - $hold_side/2.0}] [expr {$ycap + 0.3}]
via3 $xh $ycap
via2 $xh $ycap
vwire m2 $xh $ycap [ty cm hold] 0.2
tie hold $xh cm
set xb [expr {$xcap + $hold_side/2.0 + 0.67}]
vwire m4 $xb [ty cm vss] [expr {$ycap - $hold_side/2.0 + 1.0}] 0.48
via3 $xb [ty cm vss]
lappend span(cm,vss) $xb
tie vss $xvss cm

tracks

# supply risers
vwire m2 $xvss -0.5 [ty cm vss] 0.6
vwire m2 $xvdd $yvdd [ty top vdd] 0.6

# ports
pin vdd m2 $xvdd 40.0
pin vss m2 $xvss 40.0
pin inp m3 -6.75 [ty tg inp]
pin inn m3 6.75 [ty tg inn]
pin a_n m2 -8.0 92.0
pin a_p m2 8.0 92.0
pin vbp m3 [expr {[fx tail 1]+0.6}] [ty top vbp]
pin vcp m3 [expr {-8.0 + [fx pcas 0]}] [ty cas vcp]
pin vcn m3 [expr {-8.0 + [fx ncas 0]}] [ty cas vcn]
pin vcm m3 [expr {$xsense + [fx sense 1]}] [ty cm vcm]

# the common-mode loop bench reaches the load gates by this name
box values [u [expr {$xh-0.1}]] [u [expr {[ty cm hold]-0.1}]] [u [expr {$xh+0.1}]] [u [expr {[ty cm hold]+0.1}]]
label hold c m3

gds write [file join $out weyra_gm1.gds]
