source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set options [measure::options $argv {
        data   {file {}}
        settle {positive 400e-6}
        window {positive 2e-3}
        frame  {positive 40e-6}
        gap    {positive 937.5e-9}
        gain   {positive 100}
        band   {positive 10e-3}
    }]
    dict with options {}

    set data [measure::read [measure::locate_file $data]]
    set time [measure::scale $data]
    foreach name {vin vout n1cm vcm integrate} {
        set column($name) [measure::column $data $name]
    }

    # step and window
    set first [lindex $column(vin) 0]
    set last [lindex $column(vin) end]
    if {$last <= $first} {
        error "vin does not rise, from $first to $last"
    }
    set step [lindex [measure::crossings $time $column(vin) [expr {0.5 * ($first + $last)}] rise] 0]
    measure::whole [expr {double($window) / $frame}] "window / frame ($window / $frame)"
    set slack [expr {1e-3 * $frame}]
    set end [lindex $time end]
    set from [expr {$end - $window}]
    measure::inside $time $from $end "window"
    if {$from - $step < $settle - $slack} {
        error "the window starts [expr {$from - $step}] s after the step, $settle s are needed"
    }

    # frame starts after the step
    # the data ends within a gap after the last edge of integrate
    set starts [measure::frame_starts $time $column(integrate) $gap $frame \
        $step [expr {$end - $gap}] "the record after the step"]

    # common mode at each frame start
    set distances {}
    foreach start $starts {
        set cm [measure::interpolate $time $column(n1cm) $start]
        set reference [measure::interpolate $time $column(vcm) $start]
        lappend distances [expr {abs($cm - $reference)}]
    }

    # a common mode still outside the band at the last frame start counts every frame
    # of the record, so the figure fails rather than goes missing.
    set outside -1
    set largest ""
    set index 0
    foreach start $starts distance $distances {
        if {$distance > $band} {
            set outside $index
        }
        incr index
        if {$start >= $from - $slack && $start <= $end + $slack} {
            set largest [expr {$largest eq "" ? $distance : max($largest, $distance)}]
        }
    }
    if {$largest eq ""} {
        error "no frame start in the window \[$from, $end\]"
    }

    set average [measure::synchronous $time $column(vout) $from $window $frame]
    measure::figure ripple_uvpp [expr {1e6 * [measure::peak_to_peak $average] / $gain}]
    measure::figure cm_frames [expr {$outside + 1}]
    measure::figure cm_mv [expr {1e3 * $largest}]
}
