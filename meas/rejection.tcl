source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require csv

namespace eval rejection {}

# values of a row by where, from the spec/values.csv that signoff leaves
proc rejection::read_values {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "$path: no values"
    }

    set header [csv::split [string trim [lindex $lines 0]]]
    foreach name {row where value unit} {
        set index($name) [lsearch -exact $header $name]
        if {$index($name) < 0} {
            error "$path: no column '$name' (has [join $header {, }])"
        }
    }

    set values {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {[catch {csv::split [string trim $line]} fields] || [llength $fields] != [llength $header]} {
            error "$path: line $lineno is not a row of [llength $header] fields"
        }
        set row [lindex $fields $index(row)]
        set where [lindex $fields $index(where)]
        if {[dict exists $values $row $where]} {
            error "$path: line $lineno: $row at $where is given twice"
        }
        dict set values $row $where [list [lindex $fields $index(value)] [lindex $fields $index(unit)] $lineno]
    }
    return $values
}

# samples of one row at one corner as number {value unit}
proc rejection::samples {path values row corner unit} {
    if {![dict exists $values $row]} {
        error "$path: no row '$row'"
    }
    set samples {}
    dict for {where entry} [dict get $values $row] {
        if {![regexp {^(\S+) sample (\d+)$} $where -> name sample] || $name ne $corner} {
            continue
        }
        lassign $entry value given lineno
        if {![measure::finite $value]} {
            error "$path: line $lineno: $row at $where is '$value', not a number"
        }
        if {$given ne $unit} {
            error "$path: line $lineno: $row at $where is in '$given', not $unit"
        }
        dict set samples $sample $value
    }
    return $samples
}

# the sample with the largest loop-off ripple, its ripple and its rejection. samples
# that tie on the largest ripple give the lower rejection.
proc rejection::largest {ripples rejections} {
    set chosen ""
    foreach sample [lsort -integer [dict keys $ripples]] {
        set off [dict get $ripples $sample]
        set db [dict get $rejections $sample]
        if {$chosen eq "" || $off > $largest || ($off == $largest && $db < $worst)} {
            set chosen $sample
            set largest $off
            set worst $db
        }
    }
    return [list $chosen $largest $worst]
}

proc rejection::judge {arguments} {
    set options [measure::options $arguments {
        values    {file {}}
        corners   {text {tt ss_cold ff_hot}}
        samples   {count 6}
        min       {number 40}
        rejection {text rejection}
        ripple    {text ripple_off}
    }]
    dict with options {}

    set path $values
    set values [rejection::read_values $path]
    set misses {}
    foreach corner $corners {
        set ripples [rejection::samples $path $values $ripple $corner uV]
        set rejections [rejection::samples $path $values $rejection $corner dB]
        foreach {name found} [list $ripple $ripples $rejection $rejections] {
            if {[dict size $found] < $samples} {
                error "$corner: [dict size $found] sample(s) of $name, $samples are needed"
            }
        }
        foreach sample [lsort -integer [dict keys $ripples]] {
            if {![dict exists $rejections $sample]} {
                error "$corner sample $sample: $ripple is given but not $rejection"
            }
        }
        foreach sample [lsort -integer [dict keys $rejections]] {
            if {![dict exists $ripples $sample]} {
                error "$corner sample $sample: $rejection is given but not $ripple"
            }
        }

        lassign [rejection::largest $ripples $rejections] chosen largest worst
        measure::figure ${corner}_sample $chosen
        measure::figure ${corner}_ripple_off_uvpp $largest
        measure::figure ${corner}_rejection_db $worst
        if {$worst < $min} {
            lappend misses "$corner sample $chosen gives $worst dB with $largest uV off, below $min dB"
        }
    }
    return $misses
}

# a run that can't be read exits 2, a miss exits 1. other scripts source this file
# for its readers, and then nothing below runs.
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {rejection::judge $argv} misses]} {
    puts stderr "[file tail $argv0]: error: $misses"
    exit 2
}
foreach {name value} $measure::figures {
    puts "$name = $value"
}
if {[llength $misses] > 0} {
    puts stderr "[file tail $argv0]: [join $misses {; }]"
    exit 1
}
exit 0
