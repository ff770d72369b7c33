source [file join [file dirname [file normalize [info script]]] measure.tcl]

# chopper timing
# the chopper drivers switch on the rising edges of chop1 and chop2, so a phase runs
# from a rise of one line to the next rise of the other. a high time runs from a rise
# to the next fall of the same line. returns the worst of each with its time.
proc chopper_timing {time chop1 chop2 level from to phase high} {
    set expected [measure::whole [expr {($to - $from) / (2.0 * $phase)}] \
        "chopping periods in \[$from, $to\]"]
    set rises {}
    set worst_high {0.0 {}}
    foreach name {chop1 chop2} {
        set up {}
        foreach at [measure::crossings $time [set $name] $level rise] {
            if {$at >= $from && $at <= $to} {
                lappend up $at
            }
        }
        set down {}
        foreach at [measure::crossings $time [set $name] $level fall] {
            if {$at >= $from && $at <= $to} {
                lappend down $at
            }
        }
        if {abs([llength $up] - $expected) > 1} {
            error "$name rises [llength $up] times in \[$from, $to\], $expected expected"
        }
        foreach start $up {
            lappend rises [list $start $name]
            set stop [lindex $down [expr {[lsearch -sorted -real -bisect $down $start] + 1}]]
            if {$stop ne ""} {
                set deviation [expr {abs($stop - $start - $high)}]
                if {$deviation > [lindex $worst_high 0]} {
                    set worst_high [list $deviation $start]
                }
            }
        }
    }

    set worst_phase {0.0 {}}
    set rises [lsort -real -index 0 $rises]
    foreach previous [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        lassign $previous start line
        lassign $next stop other
        if {$line eq $other} {
            error "$line rises at $start and $stop with no rise of the other line between"
        }
        set deviation [expr {abs($stop - $start - $phase)}]
        if {$deviation > [lindex $worst_phase 0]} {
            set worst_phase [list $deviation $start]
        }
    }
    return [list $worst_phase $worst_high]
}

measure::main {
    set options [measure::options $argv {
        data   {file {}}
        on     {number {}}
        off    {number {}}
        window {positive 2e-3}
        frame  {positive 40e-6}
        gap    {positive 937.5e-9}
        gain   {positive 100}
        tone   {positive 1e3}
        amp    {positive 1e-3}
        phase  {positive 10e-6}
        high   {positive 9.375e-6}
        jitter {positive 1e-9}
    }]
    dict with options {}

    set data [measure::read [measure::locate_file $data]]
    set time [measure::scale $data]
    foreach name {vdiff vout n1d n1cm gccm idd chop1 chop2 vcm integrate} {
        set column($name) [measure::column $data $name]
    }

    # windows
    measure::whole [expr {double($window) / $frame}] "window / frame ($window / $frame)"
    measure::whole [expr {$window * double($tone)}] "tone periods in the window ($window * $tone)"
    measure::inside $time $on [expr {$on + $window}] "on-window"
    measure::inside $time $off [expr {$off + $window}] "off-window"
    set end [expr {$on + $window}]

    # chopper timing in both windows
    set chop [concat $column(chop1) $column(chop2)]
    set level [expr {0.5 * ([tcl::mathfunc::max {*}$chop] + [tcl::mathfunc::min {*}$chop])}]
    set worst_phase {0.0 {}}
    set worst_high {0.0 {}}
    foreach start [list $on $off] {
        lassign [chopper_timing $time $column(chop1) $column(chop2) $level \
            $start [expr {$start + $window}] $phase $high] phase_error high_error
        if {[lindex $phase_error 0] >= [lindex $worst_phase 0]} {
            set worst_phase $phase_error
        }
        if {[lindex $high_error 0] >= [lindex $worst_high 0]} {
            set worst_high $high_error
        }
    }
    lassign $worst_phase deviation at
    if {$deviation > $jitter} {
        error "chopper phase from [format %.6g [expr {1e3 * $at}]] ms is [format %.3g [expr {1e9 * $deviation}]] ns off $phase s, more than the $jitter s allowed"
    }
    lassign $worst_high deviation at
    if {$deviation > $jitter} {
        error "chop high time from [format %.6g [expr {1e3 * $at}]] ms is [format %.3g [expr {1e9 * $deviation}]] ns off $high s, more than the $jitter s allowed"
    }

    # frame starts in the on-window
    set slack [expr {1e-3 * $frame}]
    set starts [measure::frame_starts $time $column(integrate) $gap $frame \
        [expr {$on - $slack}] [expr {$end + $slack}] "the on-window"]

    # common mode at the frame starts
    set largest 0.0
    foreach start $starts {
        set distance [expr {abs([measure::interpolate $time $column(n1cm) $start] \
            - [measure::interpolate $time $column(vcm) $start])}]
        set largest [expr {max($largest, $distance)}]
    }

    # ripple. a peak to peak within the rounding of the average (a part in 1e12 of the
    # output) counts as none.
    foreach name {on off} start [list $on $off] {
        set average [measure::synchronous $time $column(vout) $start $window $frame]
        set size [measure::peak_to_peak $average]
        set level [tcl::mathfunc::max {*}[lmap value $average {expr {abs($value)}}]]
        if {$size <= 1e-12 * $level} {
            error "ripple with reduction $name is zero, rejection is undefined"
        }
        set ripple_$name [expr {1e6 * $size / $gain}]
    }
    set ripple $ripple_on

    # gain at the tone
    set amplitude [measure::fourier $time $column(vout) $on $end $tone]
    if {$amplitude <= 0} {
        error "no $tone Hz component in vout"
    }

    measure::figure offset_uv [expr {1e6 * abs([measure::mean $time $column(vdiff) $on $end])}]
    measure::figure ripple_uvpp $ripple
    measure::figure ripple_off_uvpp $ripple_off
    measure::figure rejection_db [expr {20.0 * log10($ripple_off / $ripple)}]
    measure::figure gain_db [expr {20.0 * log10($amplitude / $amp)}]
    measure::figure supply_ua [expr {1e6 * [measure::mean $time $column(idd) $on $end]}]
    measure::figure n1_uv [expr {1e6 * [measure::mean $time $column(n1d) $on $end]}]
    measure::figure n1_cm_mv [expr {1e3 * [measure::interpolate $time $column(n1cm) $on]}]
    measure::figure n1_cm_start_mv [expr {1e3 * $largest}]
    measure::figure gc_cm_mv [expr {1e3 * [measure::interpolate $time $column(gccm) $on]}]
    measure::figure chop_phase_error_ns [expr {1e9 * [lindex $worst_phase 0]}]
    measure::figure chop_high_error_ns [expr {1e9 * [lindex $worst_high 0]}]
}
