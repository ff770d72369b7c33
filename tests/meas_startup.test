package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# the supply ramp starts at 120 us, three frames in, and the output rises linearly to
# 0.9 V over 500 us under a frame-locked 5 mV wave. a bump adds a step inside one frame
# (counted from the ramp start) but not at its edges, which moves that frame's mean by
# 0.965 of the step.
proc startup_data {name args} {
    set options [dict merge {from 120e-6 rise 500e-6 stop 2120e-6 bumps {} frame 40e-6} $args]
    dict with options {}
    set rows {}
    foreach t [support::grid $stop $frame] {
        set since [expr {$t - $from}]
        if {$since <= 0} {
            set level 0.0
        } elseif {$since < $rise} {
            set level [expr {0.9 * $since / $rise}]
        } else {
            set level 0.9
        }
        set wave [expr {$since > 0 ? 5e-3 * [support::wave [expr {$t / $frame}]] : 0.0}]
        set position [expr {$since / $frame}]
        set index [expr {int(floor($position))}]
        if {[dict exists $bumps $index] && $position - $index > 1e-6} {
            set level [expr {$level + [dict get $bumps $index]}]
        }
        lappend rows [list $t [expr {$level + $wave}]]
    }
    return [support::write_table $name {time vout} $rows]
}

set ramp [startup_data ramp.dat]
set glitch [startup_data glitch.dat bumps {20 5e-3}]

test startup-1 {settles in the frame that holds the end of the ramp} -body {
    support::figures [support::run startup.tcl --data $ramp --from 120e-6]
} -result {settle_us 520}

test startup-2 {a late excursion sets the time, not the first frame inside} -body {
    support::figures [support::run startup.tcl --data $glitch --from 120e-6]
} -result {settle_us 840}

test startup-3 {wider band} -body {
    support::figures [support::run startup.tcl --data $glitch --from 120e-6 --band 10e-3]
} -result {settle_us 480}

test startup-4 {final value from the last five frames} -body {
    set path [startup_data tail.dat bumps {45 1.2e-3 46 1.2e-3 47 1.2e-3 48 1.2e-3}]
    support::figures [support::run startup.tcl --data $path --from 120e-6]
} -result {settle_us 520}

test startup-5 {time counted from the ramp start} -body {
    set path [startup_data early.dat from 0.0 stop 2000e-6]
    support::figures [support::run startup.tcl --data $path]
} -result {settle_us 520}

test startup-6 {no frame outside the band} -body {
    set rows [lmap t [support::grid 800e-6 40e-6] {list $t [expr {0.9 + 5e-3 * [support::wave [expr {$t / 40e-6}]]}]}]
    set path [support::write_table flat.dat {time vout} $rows]
    support::figures [support::run startup.tcl --data $path]
} -result {settle_us 40}

test startup-7 {frame option} -body {
    support::figures [support::run startup.tcl --data $ramp --from 120e-6 --frame 80e-6 --band 10e-3]
} -result {settle_us 480}

test startup-8 {fewer than ten frames} -body {
    set path [startup_data short.dat from 0.0 stop 360e-6]
    support::failure [support::run startup.tcl --data $path] {*9 whole frame(s)*at least 10*}
} -result ok

test startup-9 {ramp start outside the data} -body {
    support::failure [support::run startup.tcl --data $ramp --from 3e-3] {*supply ramp start*outside the data*}
} -result ok

test startup-10 {missing file} -body {
    support::failure [support::run startup.tcl --data [support::path absent.dat]] {*absent.dat: no such file*}
} -result ok

test startup-11 {missing column} -body {
    set path [support::write_table other.dat {time v(out)} {{0 0} {1e-3 0}}]
    support::failure [support::run startup.tcl --data $path] {*no column 'vout'*}
} -result ok

test startup-12 {time going back} -body {
    set path [support::write_text back.dat " time vout\n 0 0\n 2e-5 0\n 1e-5 0\n"]
    support::failure [support::run startup.tcl --data $path] {*line 4: scale time goes back*}
} -result ok

support::cleanup
cleanupTests
