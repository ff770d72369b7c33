package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# a steady current in each held source plus a triangle of known charge at each edge,
# placed in frame half periods h as weyra_seq places them. gcd steps across the end
# of the shuffle.
proc edges_data {name args} {
    set options [dict merge {
        h 312.5e-9 frames 6 base_a 2e-9 base_n1 -1e-9 fall 3e-15 rise_a 1e-15 rise_n1 -2e-15
        chin1 -0.7e-15 chin2 0.5e-15 chout1 -0.3e-15 chout2 0.4e-15 shuffle 2e-3
        columns {ia in1 gcd}
    } $args]
    dict with options {}
    set frame [expr {128 * $h}]
    set width [expr {0.2 * $h}]
    set pulses_a {}
    set pulses_n1 {}
    for {set k 1} {$k < $frames} {incr k} {
        set f [expr {$k * $frame}]
        lappend pulses_a [expr {$f + 0.1 * $h}] $fall [expr {$f + 3.1 * $h}] $rise_a \
            [expr {$f + 34.1 * $h}] $chin2 [expr {$f + 66.1 * $h}] $chin1 \
            [expr {$f + 98.1 * $h}] $chin2
        lappend pulses_n1 [expr {$f + 3.1 * $h}] $rise_n1 [expr {$f + 34.1 * $h}] $chout2 \
            [expr {$f + 66.1 * $h}] $chout1 [expr {$f + 98.1 * $h}] $chout2
    }
    set times {}
    set count [expr {$frames * 512}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $h / 4.0}]
    }
    foreach {at charge} [concat $pulses_a $pulses_n1] {
        lappend times $at [expr {$at + 0.5 * $width}] [expr {$at + $width}]
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list $t]
        foreach column $columns {
            switch -- $column {
                ia {lappend row [expr {$base_a + [triangles $pulses_a $t $width]}]}
                in1 {lappend row [expr {$base_n1 + [triangles $pulses_n1 $t $width]}]}
                gcd {
                    set phase [expr {fmod($t, $frame) / $h}]
                    set level [expr {int(floor($t / $frame)) * $shuffle}]
                    if {$t >= $frame && $phase >= 2.2} {
                        set level [expr {$level + $shuffle}]
                    }
                    lappend row [expr {1e-3 + $level}]
                }
                default {lappend row 0.0}
            }
        }
        lappend rows $row
    }
    return [support::write_table $name [concat time $columns] $rows]
}

proc triangles {pulses t width} {
    set sum 0.0
    foreach {at charge} $pulses {
        set x [expr {($t - $at) / $width}]
        if {$x > 0 && $x < 1} {
            set sum [expr {$sum + 2.0 * $charge / $width * (1.0 - abs(2.0 * $x - 1.0))}]
        }
    }
    return $sum
}

set clean [edges_data clean.dat]
set swapped [edges_data swapped.dat fall -1e-15 rise_a 2e-15 rise_n1 -0.5e-15 \
    chin1 0.6e-15 chin2 -0.9e-15 chout1 0.2e-15 chout2 -0.8e-15 shuffle -5e-3 base_a -4e-9]

test edges-1 {every edge charge from a known signal, less the steady current} -body {
    set figures [support::figures [support::run edges.tcl --data $clean --first 40e-6]]
    support::check $figures {
        charge_integrate_fall_fc {3.0 0.01} charge_integrate_rise_fc {-1.0 0.01}
        shuffle_step_mv {2.0 0.001} charge_chin_chop1_fc {-0.7 0.01} charge_chin_chop2_fc {0.5 0.01}
        charge_chout_chop1_fc {-0.3 0.01} charge_chout_chop2_fc {0.4 0.01} quiet_current_na {2.0 0.001}
    }
} -result {}

test edges-2 {other values and signs, over three frames from the second} -body {
    set figures [support::figures [support::run edges.tcl --data $swapped --first 80e-6 --count 3]]
    support::check $figures {
        charge_integrate_fall_fc {-1.0 0.01} charge_integrate_rise_fc {1.5 0.01}
        shuffle_step_mv {-5.0 0.001} charge_chin_chop1_fc {0.6 0.01} charge_chin_chop2_fc {-0.9 0.01}
        charge_chout_chop1_fc {0.2 0.01} charge_chout_chop2_fc {-0.8 0.01} quiet_current_na {-4.0 0.001}
    }
} -result {}

test edges-3 {a missing column fails} -body {
    set path [edges_data missing.dat columns {ia gcd}]
    lassign [support::run edges.tcl --data $path --first 40e-6] exit output stderr
    list $exit $output [string match "*no column 'in1'*" $stderr]
} -result {1 {} 1}

test edges-4 {a garbled file fails} -body {
    set path [support::write_text garbled.dat "time ia in1 gcd\n0 1 2 x\n"]
    lassign [support::run edges.tcl --data $path --first 40e-6] exit output stderr
    list $exit $output [string match "*non-numeric*" $stderr]
} -result {1 {} 1}

test edges-5 {a window past the data fails} -body {
    lassign [support::run edges.tcl --data $clean --first 200e-6] exit output
    list $exit $output
} -result {1 {}}

test edges-6 {the first frame start is required} -body {
    lassign [support::run edges.tcl --data $clean] exit output stderr
    list $exit $output [string match "*--first is required*" $stderr]
} -result {1 {} 1}

support::cleanup
cleanupTests
