source [file join [file dirname [file normalize [info script]]] measure.tcl]

# fold products of a tone near the chopping frequency
# the input chopper moves the tone to its baseband |f - f_ch| at nodes a, and the
# once-per-frame shuffle samples that at the shuffle rate, which folds it about half
# that rate to the alias f_sh - baseband (AC Coupled Ripple Reduction Method for
# Chopper-Stabilized Amplifiers, section 4.2). both land at the output.
proc fold {tone chop shuffle} {
    set baseband [expr {abs($tone - $chop)}]
    if {$baseband == 0 || $baseband >= $shuffle} {
        error "tone $tone Hz lies outside ($chop +- $shuffle) Hz or on $chop Hz, where no fold pair is defined"
    }
    set alias [expr {$shuffle - $baseband}]
    if {$alias == $baseband} {
        error "tone $tone Hz lies exactly on $chop +- [expr {$shuffle / 2.0}] Hz, where baseband and alias coincide"
    }
    return [list $baseband $alias]
}

proc record_spec {text} {
    if {![regexp {^([^:]+):(.+)$} $text -> tone path]
            || ![regexp "^$measure::number\$" $tone] || $tone <= 0} {
        error "record '$text' is not FREQUENCY:PATH with a positive frequency"
    }
    return [list [expr {double($tone)}] $path]
}

# output amplitude at each frequency over the window, referred to the input tone in dB
proc spur_levels {data tone from window amplitude gain chop shuffle} {
    set time [measure::scale $data]
    set vout [measure::column $data vout]
    set to [expr {$from + $window}]
    measure::inside $time $from $to "window"
    lassign [fold $tone $chop $shuffle] baseband alias

    # whole periods keep the tone, the fold pair and the frame ripple apart
    set levels {}
    foreach {name frequency} [list tone $tone baseband $baseband alias $alias] {
        measure::whole [expr {$window * $frequency}] "periods of $frequency Hz in the window"
        set level [measure::fourier $time $vout $from $to $frequency]
        if {$level <= 0} {
            error "[dict get $data path]: no $frequency Hz component in vout"
        }
        dict set levels $name [list $frequency [expr {20.0 * log10($level / ($gain * $amplitude))}]]
    }
    return $levels
}

measure::main {
    set options [measure::options $argv {
        record    {files {}}
        table     {file {}}
        from      {number {}}
        window    {positive {}}
        amplitude {positive 1e-3}
        gain      {positive 100}
        chop      {positive 50e3}
        shuffle   {positive 25e3}
    }]
    dict with options {}

    set rows {}
    foreach text $record {
        lassign [record_spec $text] tone path
        set data [measure::read [measure::locate_file $path]]
        set levels [spur_levels $data $tone $from $window $amplitude $gain $chop $shuffle]
        lassign [dict get $levels baseband] baseband_hz baseband_db
        lassign [dict get $levels alias] alias_hz alias_db
        if {$baseband_db >= $alias_db} {
            set spur [list $baseband_hz $baseband_db]
        } else {
            set spur [list $alias_hz $alias_db]
        }
        lappend rows [list $tone $baseband_hz $baseband_db $alias_hz $alias_db {*}$spur \
            [lindex [dict get $levels tone] 1]]
    }
    set rows [lsort -real -index 0 $rows]
    set tones [lmap row $rows {lindex $row 0}]
    if {[llength [lsort -unique -real $tones]] != [llength $tones]} {
        error "two records at the same input frequency"
    }

    # table for the plot
    set channel [open $table w]
    puts $channel "# input_hz baseband_hz baseband_db alias_hz alias_db spur_hz spur_db tone_db"
    foreach row $rows {
        puts $channel [format "%.1f %.1f %.3f %.1f %.3f %.1f %.3f %.3f" {*}$row]
    }
    close $channel

    set worst [lindex [lsort -real -decreasing -index 6 $rows] 0]
    lassign $worst tone baseband_hz baseband_db alias_hz alias_db spur_hz spur_db tone_db
    measure::figure records [llength $rows]
    measure::figure input_hz $tone
    measure::figure baseband_hz $baseband_hz
    measure::figure baseband_db $baseband_db
    measure::figure alias_hz $alias_hz
    measure::figure alias_db $alias_db
    measure::figure spur_hz $spur_hz
    measure::figure spur_db $spur_db
    measure::figure tone_db $tone_db
}
