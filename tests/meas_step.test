package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# frames start at 13 us plus whole frames. integrate is low for the 937.5 ns gap and
# rises over 10 ns, so each frame start is found 5 ns late. the common mode is held at
# vcm plus a level that is set per frame start and changes mid-frame: 30 mV at the
# frames listed in outside, 2 mV before the step and 4 mV after it, with 6 mV at the
# frame listed as peak. vin steps by 10 mV and vout by 1 V, the latter under a
# frame-locked ripple of 2 mV.
proc step_data {name args} {
    set options [dict merge {
        phase 13e-6 frame 40e-6 gap 937.5e-9 frames 62 step 233e-6
        outside {} peak 30 sign 1 ripple 2e-3 drop {} nogap {} high 1.8 height 10e-3
    } $args]
    dict with options {}
    set names [lsearch -all -inline -not -exact {time vin vout n1cm vcm integrate} $drop]
    variable support::offsets
    set times [list 0.0 [expr {$step - 1e-9}] $step]
    for {set k 0} {$k < $frames} {incr k} {
        set start [expr {$phase + $k * $frame}]
        lappend times [expr {$start - 5e-9}] $start [expr {$start + $gap}] [expr {$start + $gap + 10e-9}]
        foreach offset [lrange $support::offsets 1 end] {
            lappend times [expr {$start + $offset * $frame}]
        }
    }
    lappend times [expr {$phase + $frames * $frame}]
    set times [lsort -real -unique $times]

    set rows {}
    foreach t $times {
        set position [expr {($t - $phase) / $frame}]
        set index [expr {int(floor($position + 0.5))}]
        set into [expr {($position - $index) * $frame}]
        set gapped [expr {$t >= $phase && $into > -1e-12 && $into < $gap + 1e-12 && $index ni $nogap}]
        if {$index in $outside} {
            set level 30e-3
        } elseif {$index == $peak} {
            set level 6e-3
        } elseif {$phase + $index * $frame < $step} {
            set level 2e-3
        } else {
            set level 4e-3
        }
        set value(time) $t
        set value(vin) [expr {$t >= $step ? $height : 0.0}]
        set value(vout) [expr {($t >= $step ? 1.0 : 0.0) + $ripple * [support::ripple $position]}]
        set value(vcm) [expr {0.45 + 5e-3 * [support::wave [expr {0.37 * $position}]]}]
        set value(n1cm) [expr {$value(vcm) + $sign * $level}]
        set value(integrate) [expr {$gapped ? 0.0 : $high}]
        lappend rows [lmap n $names {set value($n)}]
    }
    return [support::write_table $name $names $rows]
}

# the step at 233 us falls in the middle of frame 5, so frame 6 is the first after it
set reference [step_data reference.dat outside {6 7 8 9}]
set window {--settle 167e-6}

test step-1 {known figures} -body {
    support::check [support::figures [support::run step.tcl --data $reference {*}$window]] {
        ripple_uvpp {20.0 0.02}
        cm_frames   {4 0}
        cm_mv       {6.0 0.001}
    }
} -result {}

test step-2 {exactly the three figures} -body {
    lsort [dict keys [support::figures [support::run step.tcl --data $reference {*}$window]]]
} -result {cm_frames cm_mv ripple_uvpp}

test step-3 {step at a known frame} -body {
    set path [step_data late.dat step 433e-6 outside {11 12 13 14 15 16 17} peak 40]
    dict get [support::figures [support::run step.tcl --data $path --settle 17e-6]] cm_frames
} -result 7

test step-4 {settled before the first frame start after the step} -body {
    set path [step_data early.dat outside {2 3 4 5}]
    dict get [support::figures [support::run step.tcl --data $path {*}$window]] cm_frames
} -result 0

test step-5 {a late excursion sets the count, not the first frame inside} -body {
    set path [step_data excursion.dat outside {6 7 12} peak 40]
    dict get [support::figures [support::run step.tcl --data $path {*}$window]] cm_frames
} -result 7

test step-6 {below vcm counts as far as above} -body {
    set path [step_data below.dat outside {6 7 8 9} sign -1]
    support::check [support::figures [support::run step.tcl --data $path {*}$window]] {
        cm_frames {4 0}
        cm_mv     {6.0 0.001}
    }
} -result {}

test step-7 {never inside counts every frame of the record} -body {
    set path [step_data never.dat outside {6 30 61}]
    support::check [support::figures [support::run step.tcl --data $path {*}$window]] {
        cm_frames {56 0}
        cm_mv     {30.0 0.001}
    }
} -result {}

test step-8 {wider band} -body {
    dict get [support::figures [support::run step.tcl --data $reference {*}$window --band 40e-3]] cm_frames
} -result 0

test step-9 {lower supply moves the edge threshold} -body {
    set path [step_data low.dat outside {6 7 8 9} high 1.62]
    dict get [support::figures [support::run step.tcl --data $path {*}$window]] cm_frames
} -result 4

test step-10 {missing column} -body {
    set path [step_data nocm.dat drop n1cm frames 8 step 60e-6]
    support::failure [support::run step.tcl --data $path --settle 1e-6 --window 200e-6] {*no column 'n1cm'*}
} -result ok

test step-11 {garbled file} -body {
    set path [support::write_text garbled.dat " time vin vout n1cm vcm integrate\n 0 0 0 0.45 0.45 1.8\n 1e-6 0 0 0.45 nan 1.8\n"]
    support::failure [support::run step.tcl --data $path --window 1e-6 --frame 1e-6] {*line 3: non-numeric field 'nan'*}
} -result ok

test step-12 {missing file} -body {
    support::failure [support::run step.tcl --data [support::path absent.dat] {*}$window] {*absent.dat: no such file*}
} -result ok

test step-13 {a frame without its gap} -body {
    set path [step_data skipped.dat outside {6 7 8 9} nogap 20]
    support::failure [support::run step.tcl --data $path {*}$window] {*are not one frame apart*}
} -result ok

test step-14 {no gap after the step} -body {
    set every {}
    for {set k 0} {$k <= 62} {incr k} {
        lappend every $k
    }
    set path [step_data flat.dat nogap $every]
    support::failure [support::run step.tcl --data $path {*}$window] {*integrate never rises in the record after the step*}
} -result ok

test step-15 {gaps stop before the end} -body {
    set path [step_data stopped.dat nogap {58 59 60 61}]
    support::failure [support::run step.tcl --data $path {*}$window] {*last frame start*before the record after the step ends*}
} -result ok

test step-16 {no step in the input} -body {
    set path [step_data nostep.dat height 0.0]
    support::failure [support::run step.tcl --data $path {*}$window] {*vin does not rise*}
} -result ok

test step-17 {window too soon after the step} -body {
    support::failure [support::run step.tcl --data $reference --settle 300e-6] {*window starts 0.00026* s after the step, 300e-6 s are needed*}
} -result ok

test step-19 {window longer than the data} -body {
    support::failure [support::run step.tcl --data $reference --window 2.6e-3] {*window*outside the data*}
} -result ok

test step-18 {window not a whole number of frames} -body {
    support::failure [support::run step.tcl --data $reference {*}$window --window 1.99e-3] {*window / frame*not a whole number*}
} -result ok

support::cleanup
cleanupTests
