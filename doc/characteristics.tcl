source [file join [file dirname [file normalize [info script]]] .. meas rejection.tcl]

namespace eval characteristics {
    # parameter, conditions, rows for min and max, row for typ, limit, netlist
    variable table {
        {"Input offset voltage, magnitude" "untrimmed, mismatch samples"
            offset offset {max 15} core}
        {"Input-referred ripple at f_ch" "rr_en high, peak to peak, mismatch samples"
            ripple ripple {max 60} core}
        {"Input-referred ripple at f_ch" "rr_en low, peak to peak, mismatch samples"
            ripple_off ripple_off {} core}
        {"Ripple rejection" "same sample, rr_en high against low"
            rejection rejection {min 40} core}
        {"Ripple rejection, sample with the largest loop-off ripple" "as make rejection picks it"
            largest largest {min 40} core}
        {"Input noise density at 50 kHz" "estimate from .noise, choppers held, worse state"
            noise noise {max 50} core}
        {"Open-loop gain at 0.01 Hz" "choppers held, against the difference at the pins"
            dc_gain dc_gain {min 100} core}
        {"Unity-gain frequency" "10 pF load, choppers held"
            ugf ugf {min 300} core}
        {"Phase margin" "10 pF load, choppers held"
            phase_margin phase_margin {min 55} core}
        {"Closed-loop gain at 1 kHz" "gain of 100, vicm 0 and 0.2 V"
            {gain gain_tt} gain_tt {min 39.5 max 40.1} core}
        {"Supply current" "bias input included, tt only"
            supply supply {max 60} core}
        {"Start-up time" "supply ramp to output within 1 mV"
            startup startup {max 1000} core}
        {"Ripple after a 10 mV input step" "output moves 1 V"
            step_ripple step_ripple {max 60} core}
        {"n1 common mode back within 10 mV" "frames after the input step"
            step_common_mode step_common_mode {max 10} core}
        {"Smallest tail, mirror or cascode voltage" "vicm 0 and 0.2 V, typ at vicm 0"
            {headroom_vicm0 headroom_vicm200} headroom_vicm0 {min 0.15} core}
        {"Common mode of nodes a from vcm" "vicm 0 and 0.2 V, typ at vicm 0"
            {nodes_a_vicm0 nodes_a_vicm200} nodes_a_vicm0 {max 30} core}
        {"Sequencer bench failures" "Icarus, self-checking bench and reset test"
            sequencer_bench sequencer_bench {max 0} logic}
        {"Sequencer setup slack" "routed, slow and fast Liberty, 5% derate"
            sequencer_setup sequencer_setup {min 0} routed}
        {"Sequencer hold slack" "routed, slow and fast Liberty, 5% derate"
            sequencer_hold sequencer_hold {min 0} routed}
        {"Sequencer routing violations" "stock OpenROAD flow"
            sequencer_route sequencer_route {max 0} routed}
    }
    variable samples 6
    variable netlists {
        core "extracted core"
        logic "RTL"
        routed "routed netlist"
    }
}

# three significant digits, never in exponent form, and whole numbers as they are
proc characteristics::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {round($value)}]
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

proc characteristics::values {path values row} {
    variable samples
    if {$row eq "largest"} {
        return [characteristics::largest $path $samples]
    }
    if {![dict exists $values $row]} {
        error "$path: no row '$row'"
    }
    set result {}
    dict for {where entry} [dict get $values $row] {
        lassign $entry value unit lineno
        if {![measure::finite $value]} {
            error "$path: line $lineno: $row at $where is '$value', not a number"
        }
        lappend result [list $where $value $unit]
    }
    return $result
}

# the rejection of each corner's sample with the largest loop-off ripple, chosen by
# the code of make rejection
proc characteristics::largest {path samples} {
    set measure::figures {}
    rejection::judge [list --values $path --samples $samples]
    set result {}
    foreach {name value} $measure::figures {
        if {[regexp {^(.+)_rejection_db$} $name -> corner]} {
            lappend result [list $corner $value dB]
        }
    }
    set measure::figures {}
    return $result
}

# typ is the tt figure, or the mean over the tt samples where the row has samples
proc characteristics::typical {path values row} {
    set sampled {}
    foreach entry [characteristics::values $path $values $row] {
        lassign $entry where value
        if {$where eq "tt"} {
            return $value
        }
        if {[string match "tt sample *" $where]} {
            lappend sampled $value
        }
    }
    if {[llength $sampled] == 0} {
        error "$path: row '$row' has no figure at tt"
    }
    return [expr {[tcl::mathop::+ {*}$sampled] / double([llength $sampled])}]
}

proc characteristics::limit {limit} {
    if {[llength $limit] == 0} {
        return ""
    }
    if {[dict exists $limit min] && [dict exists $limit max]} {
        return "[dict get $limit min] to [dict get $limit max]"
    }
    if {[dict exists $limit min]} {
        return "[dict get $limit min] or more"
    }
    if {[dict get $limit max] == 0} {
        return "none"
    }
    return "[dict get $limit max] or less"
}

proc characteristics::write {arguments} {
    variable table
    variable netlists
    set options [measure::options $arguments {
        values  {file {}}
        out     {file {}}
        run     {text {}}
        samples {count 6}
    }]
    dict with options {}
    set ::characteristics::samples $samples
    set path $values
    set values [rejection::read_values $path]

    set lines {}
    foreach entry $table {
        lassign $entry parameter conditions rows typical limit netlist
        set figures {}
        set units {}
        foreach row $rows {
            foreach found [characteristics::values $path $values $row] {
                lassign $found where value unit
                lappend figures $value
                lappend units $unit
            }
        }
        set units [lsort -unique $units]
        if {[llength $units] != 1} {
            error "$path: rows [join $rows {, }] mix units ([join $units {, }])"
        }
        set unit [lindex $units 0]
        set least [tcl::mathfunc::min {*}$figures]
        set greatest [tcl::mathfunc::max {*}$figures]
        set met yes
        if {[dict exists $limit min] && $least < [dict get $limit min]} {
            set met no
        }
        if {[dict exists $limit max] && $greatest > [dict get $limit max]} {
            set met no
        }
        if {[llength $limit] == 0} {
            set met ""
        }

        set typ [characteristics::number [characteristics::typical $path $values $typical]]
        set min [characteristics::number $least]
        set max [characteristics::number $greatest]
        if {[llength $figures] == 1} {
            set min ""
            set max ""
        }
        lappend lines "   * - $parameter" "     - $conditions" "     - $min" "     - $typ" \
            "     - $max" "     - $unit" \
            "     - [characteristics::limit $limit]" "     - $met" \
            "     - [dict get $netlists $netlist]"
    }

    set channel [open $out w]
    puts $channel ".. generated by doc/characteristics.tcl from the spec/values.csv of $run"
    puts $channel ""
    puts $channel ".. list-table::"
    puts $channel "   :header-rows: 1"
    puts $channel ""
    puts $channel "   * - Parameter"
    foreach heading {Conditions Min Typ Max Unit Limit Met Netlist} {
        puts $channel "     - $heading"
    }
    puts $channel [join [lmap line $lines {string trimright $line}] \n]
    close $channel
}

measure::main {
    characteristics::write $argv
}
