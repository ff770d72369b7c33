package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# n1d settles on one time constant toward a baseline before the step and toward the
# baseline plus gain times the input step after it, under a chopper ripple that sums
# to zero over each frame. vpin carries the step and a ripple of its own. the grid
# step divides the chopper half period, and every ripple edge and the input step
# take 1 ns.
proc a1_data {name args} {
    set options [dict merge {
        start 80e-6 step 480e-6 stop 3e-3 frame 40e-6 gain 1500.0 tau 400e-6
        base -70e-6 dv 5e-6 ripple 2e-3 columns {n1d vpin} shape exponential
    } $args]
    dict with options {}
    set grid [expr {$frame / 64.0}]
    set count [expr {int(round($stop / $grid))}]
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * $grid}]
        if {$k % 16 == 0 && $k > 0} {
            lappend times [expr {$k * $grid - 1e-9}]
        }
    }
    set rows {}
    foreach t [lsort -real $times] {
        set level 0.0
        if {$t > $start} {
            set level [expr {$base * (1.0 - exp(-($t - $start) / $tau))}]
        }
        set input 0.0
        if {$t >= $step} {
            set input $dv
            switch -- $shape {
                exponential {set level [expr {$level + $gain * $dv * (1.0 - exp(-($t - $step) / $tau))}]}
                ramp {set level [expr {$level + $gain * $dv * ($t - $step) / $tau}]}
            }
        }
        set half [expr {int(floor($t / ($frame / 4.0) + 1e-9)) % 2}]
        set sign [expr {$half ? -1.0 : 1.0}]
        set row [list $t]
        foreach column $columns {
            switch -- $column {
                n1d {lappend row [expr {$level + $sign * $ripple}]}
                vpin {lappend row [expr {$input + $sign * 1e-6}]}
                default {lappend row 0.0}
            }
        }
        lappend rows $row
    }
    return [support::write_table $name [concat time $columns] $rows]
}

set settled [a1_data settled.dat]
set slow [a1_data slow.dat gain 900.0 tau 1e-3 base 40e-6]

test a1-1 {gain and time constant from a clean settling} -body {
    set figures [support::figures [support::run chopped_a1.tcl --data $settled --start 80e-6 --step 480e-6]]
    list [lsort [dict keys $figures]] [support::check $figures {
        a1 {1500.0 3.0} a1_tau_us {400.0 2.0} n1_step_mv {7.5 0.015} input_step_uv {5.0 0.001}
        a1_db {63.52 0.02}}]
} -result {{a1 a1_db a1_tau_us input_step_uv n1_step_mv} {}}

test a1-2 {a time constant near the run, baseline rising} -body {
    support::check [support::figures [support::run chopped_a1.tcl --data $slow --start 80e-6 --step 480e-6]] {
        a1 {900.0 2.0} a1_tau_us {1000.0 5.0}}
} -result {}

test a1-3 {spans of two frames} -body {
    support::check [support::figures [support::run chopped_a1.tcl --data $settled --start 80e-6 --step 480e-6 --span 2]] {
        a1 {1500.0 3.0} a1_tau_us {400.0 2.0}}
} -result {}

test a1-4 {step between frame starts} -body {
    support::failure [support::run chopped_a1.tcl --data $settled --start 80e-6 --step 490e-6] {*does not fall on a frame start*}
} -result ok

test a1-5 {too few frames before the step} -body {
    support::failure [support::run chopped_a1.tcl --data $settled --start 240e-6 --step 480e-6] {*6 whole frames before the step, 8 are needed*}
} -result ok

test a1-6 {too few frames after the step} -body {
    set path [a1_data short.dat stop 1.2e-3]
    support::failure [support::run chopped_a1.tcl --data $path --start 80e-6 --step 480e-6] {*18 whole frames after the step, 20 are needed*}
} -result ok

test a1-7 {n1 difference that never settles} -body {
    set path [a1_data ramp.dat shape ramp]
    support::failure [support::run chopped_a1.tcl --data $path --start 80e-6 --step 480e-6] {*does not settle after the step (span ratio 1*}
} -result ok

test a1-8 {no input change} -body {
    set path [a1_data still.dat dv 0.0]
    support::failure [support::run chopped_a1.tcl --data $path --start 80e-6 --step 480e-6] {*changes by * uV at the step, less than 1 nV*}
} -result ok

test a1-9 {missing column} -body {
    set path [a1_data nopin.dat columns {n1d}]
    support::failure [support::run chopped_a1.tcl --data $path --start 80e-6 --step 480e-6] {*no column 'vpin'*}
} -result ok

test a1-10 {step not given} -body {
    support::failure [support::run chopped_a1.tcl --data $settled --start 80e-6] {*--step is required*}
} -result ok

support::cleanup
cleanupTests
