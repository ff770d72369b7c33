source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the output averaged over the frames of each window, input-referred, with its mean
# removed and rotated so that it starts at a frame start, as phase value pairs. the
# off-window has no integrate gap, so its rotation comes from the frame starts of the
# on-window, which the sequencer keeps counting while rr_en is low.
proc frame_columns {time vout integrate options} {
    dict with options {}
    set slack [expr {1e-3 * $frame}]
    set starts [measure::frame_starts $time $integrate $gap $frame \
        [expr {$on - $slack}] [expr {$on + $window + $slack}] "the on-window"]
    set first [lindex $starts 0]

    set columns {}
    foreach start [list $on $off] {
        set pairs [measure::frame_average $time $vout $start $window $frame]
        set shift [expr {$first - $start}]
        set shift [expr {$shift - $frame * floor($shift / $frame)}]
        set phases [lmap {phase value} $pairs {set phase}]
        set values [lmap {phase value} $pairs {set value}]
        set at_shift [measure::interpolate $phases $values $shift]
        set later {}
        set earlier {}
        foreach phase $phases value $values {
            if {$phase > $shift} {
                lappend later [expr {$phase - $shift}] $value
            } elseif {$phase < $shift} {
                lappend earlier [expr {$phase - $shift + $frame}] $value
            }
        }
        set rotated [concat [list 0.0 $at_shift] $later $earlier [list $frame $at_shift]]
        set phases [lmap {phase value} $rotated {set phase}]
        set values [lmap {phase value} $rotated {set value}]
        set mean [measure::mean $phases $values 0.0 $frame]
        lappend columns [lmap {phase value} $rotated {
            list $phase [expr {1e6 * ($value - $mean) / $gain}]
        }]
    }
    return $columns
}

# rows of time in us and both columns, at the phases of either; a column steps at a
# phase written twice, and the row there takes the value after the step.
proc frame_rows {columns} {
    set phases {}
    foreach column $columns {
        lappend phases {*}[lmap pair $column {lindex $pair 0}]
    }
    set lists {}
    foreach column $columns {
        lappend lists [lmap pair $column {lindex $pair 0}] [lmap pair $column {lindex $pair 1}]
    }
    lassign $lists on_x on_y off_x off_y
    set rows {}
    foreach phase [lsort -real -unique $phases] {
        lappend rows [list [expr {1e6 * $phase}] [measure::interpolate $on_x $on_y $phase] \
            [measure::interpolate $off_x $off_y $phase]]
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
    }]

    set data [measure::read [measure::locate_file [dict get $options data]]]
    set time [measure::scale $data]
    set vout [measure::column $data vout]
    set integrate [measure::column $data integrate]
    measure::whole [expr {double([dict get $options window]) / [dict get $options frame]}] \
        "window / frame"
    set columns [frame_columns $time $vout $integrate $options]

    set channel [open [dict get $options table] w]
    puts $channel "# time_us on_uv off_uv"
    foreach row [frame_rows $columns] {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel

    foreach column $columns name {ripple_uvpp ripple_off_uvpp} {
        measure::figure $name [measure::peak_to_peak [lmap pair $column {lindex $pair 1}]]
    }
}
