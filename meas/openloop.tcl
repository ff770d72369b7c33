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

measure::main {
    set options [measure::options $argv {
        data {files {}}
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
}
