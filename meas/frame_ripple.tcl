source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the output averaged over the frames of each window, input-referred, with its mean
# removed and rotated so that the table starts at a frame start. the off-window has no
# integrate gap, so its rotation comes from the frame starts of the on-window, which
# the sequencer keeps counting while rr_en is low.
proc frame_table {time vout integrate options} {
    dict with options {}
    set slack [expr {1e-3 * $frame}]
    set starts [measure::frame_starts $time $integrate $gap $frame \
        [expr {$on - $slack}] [expr {$on + $window + $slack}] "the on-window"]
    set first [lindex $starts 0]
    set step [expr {double($frame) / $points}]

    set columns {}
    foreach start [list $on $off] {
        set average [measure::synchronous $time $vout $start $window $frame $points]
        set mean [expr {[tcl::mathop::+ {*}$average] / $points}]
        set input [lmap value $average {expr {1e6 * ($value - $mean) / $gain}}]
        set phase [expr {$first - $start}]
        set phase [expr {$phase - $frame * floor($phase / $frame)}]
        set shift [expr {int(round($phase / $step)) % $points}]
        lappend columns [concat [lrange $input $shift end] [lrange $input 0 [expr {$shift - 1}]]]
    }

    set rows {}
    lassign $columns on_uv off_uv
    for {set k 0} {$k <= $points} {incr k} {
        set index [expr {$k % $points}]
        lappend rows [list [expr {1e6 * $k * $step}] [lindex $on_uv $index] [lindex $off_uv $index]]
    }
    return $rows
}

measure::main {
    set options [measure::options $argv {
        data   {file {}}
        table  {file {}}
        on     {number {}}
        off    {number {}}
        window {positive 2e-3}
        frame  {positive 40e-6}
        gap    {positive 937.5e-9}
        gain   {positive 100}
        points {count 400}
    }]

    set data [measure::read [measure::locate_file [dict get $options data]]]
    set time [measure::scale $data]
    set vout [measure::column $data vout]
    set integrate [measure::column $data integrate]
    measure::whole [expr {double([dict get $options window]) / [dict get $options frame]}] \
        "window / frame"
    set rows [frame_table $time $vout $integrate $options]

    set channel [open [dict get $options table] w]
    puts $channel "# time_us on_uv off_uv"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel

    foreach column {1 2} name {ripple_uvpp ripple_off_uvpp} {
        measure::figure $name [measure::peak_to_peak [lmap row $rows {lindex $row $column}]]
    }
}
