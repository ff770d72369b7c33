package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# chop1 is high over h 2-32 and 66-96 of the 128 h frame and chop2 over h 34-64 and 98-128,
# each edge a 1 ns ramp. shifts lists line, frame, h and delay of the edges moved off
# their time, and lines the lines that switch at all.
proc chop_edges {stop frame shifts lines} {
    set h [expr {$frame / 128.0}]
    set edges {}
    for {set k 0} {$k < round($stop / $frame)} {incr k} {
        foreach {line position level} {
            chop1 2 1 chop1 32 0 chop1 66 1 chop1 96 0
            chop2 34 1 chop2 64 0 chop2 98 1 chop2 128 0
        } {
            if {$line ni $lines} {
                continue
            }
            set at [expr {($k * 128 + $position) * $h}]
            foreach {name index where delay} $shifts {
                if {$name eq $line && $index == $k && $where == $position} {
                    set at [expr {$at + $delay}]
                }
            }
            lappend edges [list $at $line $level]
        }
    }
    return [lsort -real -index 0 $edges]
}

# ripple reduction is on over 1-3 ms and off over 3-5 ms. the output ripple is locked to
# the 40 us frame and starts every frame at 0, so its step between the windows leaves
# both averages untouched. integrate is low over h 0-3 of every frame, except in the
# frames from the first to the last of held, and each edge is a 1 ns ramp. n1cm lies
# above vcm by cm plus a frame-locked wave of 20 mV peak that is zero at the frame
# start, and peaks lists frames whose cm differs. cm changes at mid-frame. integrate
# crosses its mid-level halfway up the ramp, so every frame start is found 0.5 ns late,
# where the wave has reached 1 uV.
proc closed_data {name args} {
    set options [dict merge {
        offset -7.5e-6 gain 100.0 amp 1e-3 ripple_on 2e-3 ripple_off 0.4
        n1 12.5e-6 idd 35e-6 stop 5e-3 drop {} frame 40e-6
        shifts {} lines {chop1 chop2} cm 4e-3 peaks {40 6e-3} held {}
    } $args]
    dict with options {}
    set w [expr {2 * acos(-1) * 1e3}]
    set names [lsearch -all -inline -not -exact {time vdiff vout n1d n1cm gccm idd chop1 chop2 vcm integrate} $drop]

    # grid with both ends of every chop and integrate ramp
    set ramp 1e-9
    set edges [chop_edges $stop $frame $shifts $lines]
    set times [support::grid $stop $frame]
    set gap [expr {3 * $frame / 128.0}]
    set at {}
    foreach edge $edges {
        lappend at [lindex $edge 0]
    }
    for {set k 0} {$k < round($stop / $frame)} {incr k} {
        lappend at [expr {$k * $frame}] [expr {$k * $frame + $gap}]
    }
    foreach start $at {
        foreach t [list $start [expr {$start + $ramp}]] {
            if {$t <= $stop} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]

    set state(chop1) {0.0 0 0}
    set state(chop2) {0.0 0 0}
    set next 0
    set rows {}
    foreach t $times {
        while {$next < [llength $edges] && [lindex $edges $next 0] <= $t} {
            lassign [lindex $edges $next] at line level
            set state($line) [list $at [lindex $state($line) 2] $level]
            incr next
        }
        set phase [expr {$t / $frame}]
        set ripple [expr {$t < 3e-3 - 1e-12 ? $ripple_on : $ripple_off}]
        set tone [expr {sin($w * $t)}]
        set value(time) $t
        set value(vdiff) [expr {$offset + $amp / $gain * $tone + 5e-6 * [support::wave $phase]}]
        set value(vout) [expr {5e-3 + $gain * $amp * $tone + $ripple * [support::ripple $phase]}]
        set value(n1d) [expr {$n1 + 3e-6 * [support::wave $phase]}]
        set value(n1cm) [expr {0.6 + 10.0 * $t}]
        set value(gccm) [expr {0.9 - 20.0 * $t}]
        set index [expr {int(floor($phase + 0.5))}]
        set level [expr {[dict exists $peaks $index] ? [dict get $peaks $index] : $cm}]
        set value(vcm) [expr {$value(n1cm) - $level - 20e-3 * [support::wave $phase]}]
        set into [expr {$t - floor($phase) * $frame}]
        if {[llength $held] && floor($phase) >= [lindex $held 0] && floor($phase) <= [lindex $held 1]} {
            set value(integrate) 1.8
        } elseif {$into < $gap} {
            set value(integrate) [expr {1.8 * (1.0 - min(1.0, $into / $ramp))}]
        } else {
            set value(integrate) [expr {1.8 * min(1.0, ($into - $gap) / $ramp)}]
        }
        set value(idd) [expr {$idd + 4e-6 * [support::wave $phase]}]
        foreach line {chop1 chop2} {
            lassign $state($line) at from to
            set fraction [expr {min(1.0, max(0.0, ($t - $at) / $ramp))}]
            set value($line) [expr {1.8 * ($from + $fraction * ($to - $from))}]
        }
        lappend rows [lmap n $names {set value($n)}]
    }
    return [support::write_table $name $names $rows]
}

set reference [closed_data reference.dat]
set expected {
    offset_uv       {7.5 0.01}
    ripple_uvpp     {20.0 0.02}
    ripple_off_uvpp {4000.0 1.0}
    rejection_db    {46.0206 0.005}
    gain_db         {40.0 0.005}
    supply_ua       {35.0 0.005}
    n1_uv           {12.5 0.005}
    n1_cm_mv        {610.0 0.001}
    n1_cm_start_mv  {6.001 0.0002}
    gc_cm_mv        {880.0 0.001}
    chop_phase_error_ns {0.0 0.03}
    chop_high_error_ns  {0.0 0.03}
}

test closed-1 {known figures} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3]] $expected
} -result {}

test closed-2 {exactly the twelve figures, nothing else} -body {
    lsort [dict keys [support::figures [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3]]]
} -result {chop_high_error_ns chop_phase_error_ns gain_db gc_cm_mv n1_cm_mv n1_cm_start_mv n1_uv offset_uv rejection_db ripple_off_uvpp ripple_uvpp supply_ua}

test closed-3 {windows swapped} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 3e-3 --off 1e-3]] {
        ripple_uvpp     {4000.0 1.0}
        ripple_off_uvpp {20.0 0.02}
        rejection_db    {-46.0206 0.005}
        n1_cm_mv        {630.0 0.001}
        n1_cm_start_mv  {4.001 0.0002}
        gc_cm_mv        {840.0 0.001}
    }
} -result {}

test closed-4 {gain of 50 in the circuit} -body {
    set path [closed_data half.dat gain 50.0]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        gain_db     {33.9794 0.005}
        ripple_uvpp {20.0 0.02}
    }
} -result {}

test closed-5 {nominal gain of 50 doubles the input-referred ripple} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 --gain 50]] {
        ripple_uvpp     {40.0 0.04}
        ripple_off_uvpp {8000.0 2.0}
        gain_db         {40.0 0.005}
    }
} -result {}

test closed-6 {amplitude option} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 --amp 2e-3]] {
        gain_db {33.9794 0.005}
    }
} -result {}

test closed-7 {offset sign: magnitude for offset, signed for n1} -body {
    set path [closed_data positive.dat offset 7.5e-6 n1 -12.5e-6]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        offset_uv {7.5 0.01}
        n1_uv     {-12.5 0.005}
    }
} -result {}

test closed-8 {shorter window of one tone period} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 2e-3 --off 3e-3 --window 1e-3]] {
        gain_db     {40.0 0.005}
        ripple_uvpp {20.0 0.02}
        n1_uv       {12.5 0.005}
        supply_ua   {35.0 0.005}
    }
} -result {}

test closed-9 {off-window past the end of the data} -body {
    support::failure [support::run closed.tcl --data $reference --on 1e-3 --off 4e-3] {*off-window*outside the data*}
} -result ok

test closed-10 {on-window before the data} -body {
    support::failure [support::run closed.tcl --data $reference --on -1e-4 --off 3e-3] {*on-window*outside the data*}
} -result ok

test closed-11 {window not a whole number of frames} -body {
    support::failure [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 --window 1.99e-3] {*window / frame*not a whole number*}
} -result ok

test closed-12 {window not a whole number of tone periods} -body {
    support::failure [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 --tone 1.1e3] {*tone periods*not a whole number*}
} -result ok

test closed-13 {missing file} -body {
    support::failure [support::run closed.tcl --data [support::path absent.dat] --on 1e-3 --off 3e-3] {*absent.dat: no such file*}
} -result ok

test closed-14 {missing column} -body {
    set path [closed_data nogccm.dat drop gccm stop 1e-3]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 0.4e-3] {*no column 'gccm'*}
} -result ok

test closed-15 {garbled field} -body {
    set path [support::write_text garbled.dat " time vdiff vout n1d n1cm gccm idd\n 0 0 0 0 0 0 0\n 1e-6 0 0 0 x 0 0\n"]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 1e-6 --frame 1e-6 --tone 1e6] {*line 3: non-numeric field 'x'*}
} -result ok

test closed-16 {row of the wrong length} -body {
    set path [support::write_text ragged.dat " time vdiff vout n1d n1cm gccm idd\n 0 0 0 0 0 0 0\n 1e-6 0 0 0 0 0\n"]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 1e-6 --frame 1e-6 --tone 1e6] {*line 3: 6 field(s), header has 7*}
} -result ok

test closed-17 {no ripple to compare} -body {
    set path [closed_data flat.dat ripple_on 0.0 amp 0.0]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*ripple with reduction on is zero*}
} -result ok

test closed-18 {required window start} -body {
    support::failure [support::run closed.tcl --data $reference --on 1e-3] {*--off is required*}
} -result ok

test closed-19 {data path relative to the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $support::scratch
} -body {
    support::check [support::figures [support::run closed.tcl --data reference.dat --on 1e-3 --off 3e-3]] {
        offset_uv {7.5 0.01}
    }
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {}

# full-size run, well under 30 s. the chop lines are bare square waves on the 20 ns
# grid, so their edges are read to a step and the jitter allowed is widened.
test closed-20 {full-size file on uneven steps} -body {
    set channel [open [support::path large.dat] w]
    puts $channel " time vdiff vout n1d n1cm gccm idd chop1 chop2 vcm integrate"
    set t 0.0
    set w [expr {2 * acos(-1) * 1e3}]
    for {set k 0} {$k < 300000} {incr k} {
        set tone [expr {sin($w * $t)}]
        set h [expr {fmod($t, 40e-6) / 312.5e-9}]
        set chop1 [expr {($h >= 2 && $h < 32) || ($h >= 66 && $h < 96) ? 1.8 : 0.0}]
        set chop2 [expr {($h >= 34 && $h < 64) || $h >= 98 ? 1.8 : 0.0}]
        set integrate [expr {$h >= 3 ? 1.8 : 0.0}]
        puts $channel [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $t \
            [expr {-3e-6 + 1e-5 * $tone}] [expr {0.1 * $tone}] 1e-6 0.6 0.9 3e-5 $chop1 $chop2 0.59 $integrate]
        set t [expr {$t + 2e-8 * (1.0 + 0.5 * sin($k * 0.37))}]
    }
    close $channel
    set start [clock milliseconds]
    set figures [support::figures [support::run closed.tcl --data [support::path large.dat] \
        --on 1e-3 --off 3.5e-3 --jitter 100e-9]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    list [expr {$seconds < 15.0 ? "fast" : "slow $seconds s"}] [support::check $figures {
        offset_uv      {3.0 0.01}
        gain_db        {40.0 0.005}
        supply_ua      {30.0 0.001}
        n1_cm_start_mv {10.0 0.001}
    }]
} -result {fast {}}

# chopper timing

test closed-21 {known phase and high-time errors} -body {
    set path [closed_data late.dat shifts {chop1 30 2 0.3e-9 chop2 60 64 -0.45e-9}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        chop_phase_error_ns {0.3 0.03}
        chop_high_error_ns  {0.45 0.03}
        offset_uv           {7.5 0.01}
    }
} -result {}

test closed-22 {worst phase late in the off-window} -body {
    set path [closed_data worst_late.dat shifts {chop1 30 2 0.2e-9 chop2 100 34 -0.6e-9}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        chop_phase_error_ns {0.6 0.03}
        chop_high_error_ns  {0.6 0.03}
    }
} -result {}

test closed-23 {worst phase early in the on-window} -body {
    set path [closed_data worst_early.dat shifts {chop1 30 2 -0.6e-9 chop2 100 34 0.2e-9}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        chop_phase_error_ns {0.6 0.03}
        chop_high_error_ns  {0.6 0.03}
    }
} -result {}

test closed-24 {edges outside the windows are not judged} -body {
    set path [closed_data outside.dat shifts {chop1 10 2 5e-9 chop2 20 64 -5e-9}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        chop_phase_error_ns {0.0 0.03}
        chop_high_error_ns  {0.0 0.03}
    }
} -result {}

test closed-25 {phase off by more than the jitter allowed} -body {
    set path [closed_data slipped.dat shifts {chop2 40 34 2e-9}]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*chopper phase from 1.6* ms is 2 ns off*}
} -result ok

test closed-26 {high time off by more than the jitter allowed} -body {
    set path [closed_data short.dat shifts {chop1 90 96 -1.5e-9}]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*chop high time from 3.62* ms is 1.5 ns off*}
} -result ok

test closed-27 {wider jitter allowed} -body {
    set path [closed_data slipped.dat shifts {chop2 40 34 2e-9}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3 --jitter 3e-9]] {
        chop_phase_error_ns {2.0 0.03}
        chop_high_error_ns  {2.0 0.03}
    }
} -result {}

test closed-28 {chop2 never switches} -body {
    set path [closed_data stuck.dat lines chop1]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*chop2 rises 0 times in*100 expected*}
} -result ok

test closed-29 {chop2 late by more than a phase} -body {
    set path [closed_data swapped.dat shifts {chop2 40 34 10.3125e-6}]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*chop1 rises at*and*with no rise of the other line between*}
} -result ok

test closed-30 {missing chop column} -body {
    set path [closed_data nochop.dat drop chop1 stop 1e-3]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 0.4e-3] {*no column 'chop1'*}
} -result ok

test closed-31 {garbled chop field} -body {
    set path [support::write_text badchop.dat " time vdiff vout n1d n1cm gccm idd chop1 chop2\n 0 0 0 0 0 0 0 0 0\n 1e-6 0 0 0 0 0 0 1.8 1,8\n"]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 1e-6 --frame 1e-6 --tone 1e6] {*line 3: non-numeric field '1,8'*}
} -result ok

test closed-32 {chopping period not whole in the window} -body {
    support::failure [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 --phase 11e-6] {*chopping periods in*not a whole number*}
} -result ok

# common mode at the frame starts
# the on-window over 1-3 ms holds the frame starts of frames 25 to 75

test closed-33 {largest distance at the first frame start of the window} -body {
    set path [closed_data first.dat peaks {24 30e-3 25 9e-3 76 30e-3}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        n1_cm_start_mv {9.001 0.0002}
        n1_cm_mv       {610.0 0.001}
    }
} -result {}

test closed-34 {largest distance at the last frame start of the window, n1 below vcm} -body {
    set path [closed_data last.dat peaks {24 30e-3 75 -11e-3 76 30e-3}]
    support::check [support::figures [support::run closed.tcl --data $path --on 1e-3 --off 3e-3]] {
        n1_cm_start_mv {10.999 0.0002}
    }
} -result {}

test closed-35 {shorter gap option moves the frame starts off the zero of the wave} -body {
    support::check [support::figures [support::run closed.tcl --data $reference --on 1e-3 --off 3e-3 \
        --gap 625e-9]] {
        n1_cm_start_mv {6.626 0.0002}
    }
} -result {}

test closed-36 {missing integrate column} -body {
    set path [closed_data nointegrate.dat drop integrate stop 1e-3]
    support::failure [support::run closed.tcl --data $path --on 0 --off 0 --window 0.4e-3] {*no column 'integrate'*}
} -result ok

test closed-37 {integrate never rises in the on-window} -body {
    set path [closed_data held.dat held {25 75}]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*integrate never rises in the on-window*}
} -result ok

test closed-38 {frame start missing inside the on-window} -body {
    set path [closed_data skipped.dat held {50 50}]
    support::failure [support::run closed.tcl --data $path --on 1e-3 --off 3e-3] {*frame starts*and*are not one frame apart*}
} -result ok

support::cleanup
cleanupTests
