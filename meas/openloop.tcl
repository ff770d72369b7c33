source [file join [file dirname [file normalize [info script]]] measure.tcl]

# phase_deg is the phase of the loop gain, 0 deg at DC for a loop without an inversion,
# so the margin is 180 deg plus the phase at the UGF. the trace is unwrapped and shifted
# by whole turns to start near 0 deg. a start more than 90 deg away means another sign
# convention, and it is refused rather than read as a margin that is off by 180 deg.
proc state {path} {
    set data [measure::read [measure::locate_file $path]]
    set frequency [measure::scale $data]
    set gain [measure::column $data gain_db]
    set phase [measure::unwrap [measure::column $data phase_deg]]
    set a1 [measure::column $data a1_db]
    if {[lindex $frequency 0] <= 0} {
        error "$path: lowest frequency [lindex $frequency 0] is not positive"
    }

    set start [lindex $phase 0]
    set shift [expr {360.0 * round($start / 360.0)}]
    if {abs($start - $shift) > 90} {
        error "$path: phase at the lowest frequency is $start deg, expected near 0 deg"
    }

    if {[catch {measure::falling_crossing $frequency $gain 0.0} crossing]} {
        error "$path: gain_db never falls through 0 dB (from [lindex $gain 0] to [lindex $gain end] dB)"
    }
    lassign $crossing ugf fraction index
    set p0 [lindex $phase $index]
    set p1 [lindex $phase $index+1]
    set at_ugf [expr {$p0 + $fraction * ($p1 - $p0) - $shift}]

    return [dict create dc_gain_db [lindex $gain 0] ugf_khz [expr {$ugf / 1e3}] \
        pm_deg [expr {180.0 + $at_ugf}] a1_db [lindex $a1 0]]
}

# headroom at one input common mode, written by the deck as name = value lines.
# the file name carries the suffix of its figures (headroom_vicm0.txt gives _vicm0).
# pairs and the output sink are left out of the smallest headroom, because their
# room follows the signal rather than a bias.
proc headroom {path} {
    set path [measure::locate_file $path]
    if {![regexp {^headroom_(\w+)\.txt$} [file tail $path] -> suffix]} {
        error "$path: name is not headroom_SUFFIX.txt"
    }
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*(\\w+)\\s*=\\s*($measure::number)\\s*\$" $line -> name value]} {
            error "$path: line $lineno: not 'name = number': '[string trim $line]'"
        }
        dict set figures $name $value
    }
    foreach name {nodes_a_mv vcm_mv} {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    set room {}
    dict for {name value} $figures {
        if {[regexp {_(vsd|vds)$} $name] && ![regexp {_pair_vsd$} $name] && $name ne "out_sink_vds"} {
            lappend room $value
        }
    }
    if {[llength $room] == 0} {
        error "$path: no tail, mirror or cascode figure"
    }

    dict for {name value} $figures {
        measure::figure ${name}_$suffix $value
    }
    measure::figure headroom_min_v_$suffix [tcl::mathfunc::min {*}$room]
    measure::figure nodes_a_error_mv_$suffix \
        [expr {abs([dict get $figures nodes_a_mv] - [dict get $figures vcm_mv])}]
}

measure::main {
    set options [measure::options $argv {
        data {files {}}
        headroom {files none}
    }]

    set states [lmap path [dict get $options data] {state $path}]

    set names {dc_gain_db ugf_khz pm_deg a1_db}
    foreach name $names {
        measure::figure $name [tcl::mathfunc::min {*}[lmap s $states {dict get $s $name}]]
    }
    set index 0
    foreach s $states {
        incr index
        foreach name $names {
            measure::figure ${name}_s$index [dict get $s $name]
        }
    }
    foreach path [dict get $options headroom] {
        headroom $path
    }
}
