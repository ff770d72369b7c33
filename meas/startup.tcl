source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main {
    set options [measure::options $argv {
        data  {file {}}
        frame {positive 40e-6}
        band  {positive 1e-3}
        from  {number 0}
    }]
    dict with options {}

    set data [measure::read [measure::locate_file $data]]
    set time [measure::scale $data]
    set vout [measure::column $data vout]
    measure::inside $time $from $from "supply ramp start"

    set means [measure::frame_means $time $vout $from $frame]
    if {[llength $means] < 10} {
        error "[llength $means] whole frame(s) of $frame s after $from s, at least 10 are needed"
    }

    set final 0.0
    foreach value [lrange $means end-4 end] {
        set final [expr {$final + $value / 5.0}]
    }

    # the last frame off the final value sets the settling time
    set settled 1
    set index 0
    foreach value $means {
        incr index
        if {abs($value - $final) > $band} {
            set settled $index
        }
    }
    measure::figure settle_us [expr {1e6 * $settled * $frame}]
}
