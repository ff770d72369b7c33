source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ngspice lists a single-frequency noise plot as "name = value" lines, with
# every generator's parts beside its total (m1.id, m1.1overf, r1_thermal).
# a part is dropped when its name is another name plus a suffix.
proc contributions {path} {
    set file [measure::locate_file $path]
    set channel [open $file]
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: line $number is not 'name = value': $line"
        }
        dict set values $name $value
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    set output [dict get $values onoise_spectrum]
    if {$output <= 0} {
        error "$path: onoise_spectrum is not positive ($output)"
    }
    set scale [expr {[dict get $values inoise_spectrum] / $output}]

    set result {}
    dict for {name value} $values {
        if {![regexp {^onoise[._](.+)$} $name -> device] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach other [dict keys $values] {
            if {$other ne $name && [regexp {^(.+)[._][^._]+$} $name -> stem] && $stem eq $other} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        if {$value < 0} {
            error "$path: contribution $device is negative ($value)"
        }
        lappend result $device [expr {1e9 * $value * $scale}]
    }
    if {[llength $result] == 0} {
        error "$path: no device contributions"
    }
    return $result
}

measure::main {
    set options [measure::options $argv {
        data    {files {}}
        at      {positive 50e3}
        top     {count none}
        contrib {files none}
    }]
    dict with options {}

    # density per state
    set densities {}
    foreach path $data {
        set table [measure::read [measure::locate_file $path]]
        set frequency [measure::scale $table]
        set inoise [measure::column $table inoise]
        if {[catch {measure::interpolate_log $frequency $inoise $at 1} value]} {
            error "$path: $value"
        }
        lappend densities [expr {1e9 * $value}]
    }
    set worst 0
    for {set index 1} {$index < [llength $densities]} {incr index} {
        if {[lindex $densities $index] > [lindex $densities $worst]} {
            set worst $index
        }
    }
    measure::figure noise_nv [lindex $densities $worst]
    set index 0
    foreach value $densities {
        incr index
        measure::figure noise_nv_s$index $value
    }

    # largest contributors of the worst state
    if {$top ne "none" || [llength $contrib] > 0} {
        if {$top eq "none" || [llength $contrib] == 0} {
            error "--top and --contrib go together"
        }
        if {[llength $contrib] != [llength $data]} {
            error "[llength $contrib] --contrib file(s) for [llength $data] --data file(s)"
        }
        set ranked [lsort -real -decreasing -stride 2 -index 1 \
            [contributions [lindex $contrib $worst]]]
        foreach {name value} [lrange $ranked 0 [expr {2 * $top - 1}]] {
            measure::line [format "contrib %s %.4g" $name $value]
        }
    }
}
