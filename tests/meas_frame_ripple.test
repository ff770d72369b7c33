package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# frames of 40 us start at 0 and integrate is low over the first 1.2 us of each, with
# 1 ns ramps. the output carries a frame-locked ripple, gain x on_uv uVpp before
# switch and gain x off_uv uVpp after it, whose peak lies at 0.3 of a frame, plus a
# tone whose period is two frames, which the average over an even count of frames
# removes. the windows start a quarter and three quarters of a frame past a frame
# start, so a rotation of the wrong sign moves both peaks.
proc frame_data {name args} {
    set options [dict merge {
        on_uv 2.0 off_uv 300.0 gain 100.0 frame 40e-6 frames 12 switch 240e-6
        drop {} tone 5e-3 flat 0
    } $args]
    dict with options {}
    set gap 1.2e-6
    set ramp 1e-9
    set times [support::grid [expr {$frames * $frame}] $frame]
    for {set k 0} {$k < $frames} {incr k} {
        set start [expr {$k * $frame}]
        lappend times [expr {$start + $ramp}] [expr {$start + $gap}] [expr {$start + $gap + $ramp}]
    }
    set times [lsort -real -unique $times]

    set names [lsearch -all -inline -not -exact {time vout integrate} $drop]
    set rows {}
    set pi [expr {acos(-1)}]
    foreach t $times {
        set phase [expr {$t / $frame}]
        set into [expr {($phase - floor($phase)) * $frame}]
        set size [expr {$t < $switch ? $on_uv : $off_uv}]
        set vout [expr {1e-6 * $gain * $size * [support::ripple $phase] \
            + $tone * sin($pi * $phase) + 0.5}]
        if {$flat} {
            set integrate 1.8
        } elseif {$into < $ramp} {
            set integrate [expr {1.8 * (1.0 - $into / $ramp)}]
        } elseif {$into <= $gap} {
            set integrate 0.0
        } elseif {$into < $gap + $ramp} {
            set integrate [expr {1.8 * ($into - $gap) / $ramp}]
        } else {
            set integrate 1.8
        }
        set row {}
        foreach column $names {
            lappend row [dict get [dict create time $t vout $vout integrate $integrate] $column]
        }
        lappend rows $row
    }
    return [support::write_table $name $names $rows]
}

proc run_frames {data args} {
    set table [support::path frames.table]
    file delete $table
    set result [support::run frame_ripple.tcl --data $data --table $table --on 10e-6 \
        --off 270e-6 --window 160e-6 --gap 1.2e-6 {*}$args]
    return [list $result $table]
}

proc read_table {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {![string match "#*" $line]} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# time of the largest value of a column
proc peak_time {rows column} {
    set best [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row $column] > [lindex $best $column]} {
            set best $row
        }
    }
    return [lindex $best 0]
}

test frame-ripple-1 {both windows, peak to peak of each} -body {
    lassign [run_frames [frame_data plain.dat]] result table
    support::check [support::figures $result] {ripple_uvpp {2.0 0.01} ripple_off_uvpp {300.0 1.0}}
} -result ""

test frame-ripple-2 {the table starts at a frame start, so both peaks lie at 12 us} -body {
    lassign [run_frames [frame_data plain.dat]] result table
    set rows [read_table $table]
    list [lindex $rows 0 0] [lindex $rows end 0] \
        [support::near [peak_time $rows 1] 12.0 0.2] [support::near [peak_time $rows 2] 12.0 0.2]
} -result {0 40 1 1}

test frame-ripple-3 {mean removed, sign kept} -body {
    lassign [run_frames [frame_data plain.dat]] result table
    set rows [read_table $table]
    set sum 0.0
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        set sum [expr {$sum + 0.5 * ([lindex $row 0] - [lindex $previous 0]) \
            * ([lindex $row 1] + [lindex $previous 1])}]
    }
    set nearest [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 0] - 12.0) < abs([lindex $nearest 0] - 12.0)} {
            set nearest $row
        }
    }
    list [support::near [expr {$sum / 40.0}] 0.0 1e-3] [expr {[lindex $nearest 1] > 0}]
} -result {1 1}

test frame-ripple-4 {the gain divides} -body {
    lassign [run_frames [frame_data gain.dat gain 50.0] --gain 50] result table
    support::check [support::figures $result] {ripple_uvpp {2.0 0.01} ripple_off_uvpp {300.0 1.0}}
} -result ""

test frame-ripple-5 {no vout column fails} -body {
    lassign [run_frames [frame_data no_vout.dat drop vout]] result table
    support::failure $result "*no column 'vout'*"
} -result ok

test frame-ripple-6 {no integrate gap in the on-window fails} -body {
    lassign [run_frames [frame_data flat.dat flat 1]] result table
    support::failure $result "*integrate*"
} -result ok

test frame-ripple-7 {garbled file fails} -body {
    lassign [run_frames [file join $support::root tests cases frame_ripple garbled.dat]] result table
    support::failure $result "*line 3*"
} -result ok

test frame-ripple-8 {missing file fails} -body {
    lassign [run_frames [support::path absent.dat]] result table
    support::failure $result "*no such file*"
} -result ok

test frame-ripple-9 {window past the data fails} -body {
    set result [support::run frame_ripple.tcl --data [frame_data plain.dat] \
        --table [support::path frames.table] --on 10e-6 --off 400e-6 --window 160e-6 --gap 1.2e-6]
    support::failure $result "*window*"
} -result ok

support::cleanup
cleanupTests
