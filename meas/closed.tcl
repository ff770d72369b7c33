source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set options [measure::options $argv {
        data   {file {}}
        on     {number {}}
        off    {number {}}
        window {positive 2e-3}
        frame  {positive 40e-6}
        gain   {positive 100}
        tone   {positive 1e3}
        amp    {positive 1e-3}
    }]
    dict with options {}

    set data [measure::read [measure::locate_file $data]]
    set time [measure::scale $data]
    foreach name {vdiff vout n1d n1cm gccm idd} {
        set column($name) [measure::column $data $name]
    }

    # windows
    measure::whole [expr {double($window) / $frame}] "window / frame ($window / $frame)"
    measure::whole [expr {$window * double($tone)}] "tone periods in the window ($window * $tone)"
    measure::inside $time $on [expr {$on + $window}] "on-window"
    measure::inside $time $off [expr {$off + $window}] "off-window"
    set end [expr {$on + $window}]

    # ripple
    set ripple_on [measure::synchronous $time $column(vout) $on $window $frame]
    set ripple_off [measure::synchronous $time $column(vout) $off $window $frame]
    set ripple [expr {1e6 * [measure::peak_to_peak $ripple_on] / $gain}]
    set ripple_off [expr {1e6 * [measure::peak_to_peak $ripple_off] / $gain}]
    if {$ripple <= 0} {
        error "ripple with reduction on is zero, rejection is undefined"
    }
    if {$ripple_off <= 0} {
        error "ripple with reduction off is zero, rejection is undefined"
    }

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
    measure::figure gc_cm_mv [expr {1e3 * [measure::interpolate $time $column(gccm) $on]}]
}
