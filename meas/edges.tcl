source [file join [file dirname [file normalize [info script]]] measure.tcl]

# charge over a window less the mean current of the quiet stretches beside it
proc edge_charge {time current from to quiet} {
    set sum 0.0
    foreach span $quiet {
        lassign $span start stop
        set sum [expr {$sum + [measure::mean $time $current $start $stop]}]
    }
    set baseline [expr {$sum / [llength $quiet]}]
    return [expr {[measure::integral $time $current $from $to] - $baseline * ($to - $from)}]
}

measure::main {
    set options [measure::options $argv {
        data  {file {}}
        first {number {}}
        count {count 2}
        half  {positive 312.5e-9}
    }]
    dict with options {}

    set data [measure::read [measure::locate_file $data]]
    set time [measure::scale $data]
    foreach name {ia in1 gcd} {
        set column($name) [measure::column $data $name]
    }

    # edges in half periods h from each frame start: integrate falls with chop2 at 0,
    # shuffle runs from 1 to 2, chop1 rises at 2 and 66, integrate rises at 3, and
    # chop1 falls 2 h ahead of each rise of chop2 (34, 98)
    set h $half
    set sums [dict create integrate_fall 0.0 integrate_rise 0.0 shuffle 0.0 \
        chin_chop1 0.0 chin_chop2 0.0 chout_chop1 0.0 chout_chop2 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {$first + 128 * $k * $h}]
        set at [lmap n {-24 -2 -0.2 0.9 1.9 2.9 2.95 4.5 8 30 31.8 35 40 62 63.8 67 72 94} {
            expr {$f + $n * $h}
        }]
        lassign $at before0 before1 fall0 fall1 shuffle0 shuffle1 rise0 rise1 \
            chop1_0 chop1_1 edge2_0 edge2_1 chop2_0 chop2_1 edge1_0 edge1_1 next0 next1
        set quiet_previous [list [list $before0 $before1]]
        set quiet1 [list $chop1_0 $chop1_1]
        set quiet2 [list $chop2_0 $chop2_1]
        set quiet_next [list $next0 $next1]

        # nodes a at the fall of integrate, nodes a and n1 at its rise
        dict set sums integrate_fall [expr {[dict get $sums integrate_fall]
            + [edge_charge $time $column(ia) $fall0 $fall1 $quiet_previous]}]
        dict set sums integrate_rise [expr {[dict get $sums integrate_rise]
            + [edge_charge $time $column(ia) $rise0 $rise1 [list $quiet1]]
            + [edge_charge $time $column(in1) $rise0 $rise1 [list $quiet1]]}]

        # gm_c gate difference across the end of the shuffle
        dict set sums shuffle [expr {[dict get $sums shuffle]
            + [measure::interpolate $time $column(gcd) $shuffle1]
            - [measure::interpolate $time $column(gcd) $shuffle0]}]

        # chopper edges away from the gap, nodes a for the input chopper, n1 for the output
        foreach {name current} {chin ia chout in1} {
            dict set sums ${name}_chop2 [expr {[dict get $sums ${name}_chop2]
                + [edge_charge $time $column($current) $edge2_0 $edge2_1 \
                    [list $quiet1 $quiet2]]}]
            dict set sums ${name}_chop1 [expr {[dict get $sums ${name}_chop1]
                + [edge_charge $time $column($current) $edge1_0 $edge1_1 \
                    [list $quiet2 $quiet_next]]}]
        }
    }

    measure::figure charge_integrate_fall_fc [expr {1e15 * [dict get $sums integrate_fall] / $count}]
    measure::figure charge_integrate_rise_fc [expr {1e15 * [dict get $sums integrate_rise] / $count}]
    measure::figure shuffle_step_mv [expr {1e3 * [dict get $sums shuffle] / $count}]
    foreach name {chin_chop1 chin_chop2 chout_chop1 chout_chop2} {
        measure::figure charge_${name}_fc [expr {1e15 * [dict get $sums $name] / $count}]
    }
    measure::figure quiet_current_na [expr {1e9 * [measure::mean $time $column(ia) \
        [expr {$first + 8 * $h}] [expr {$first + 30 * $h}]]}]
}
