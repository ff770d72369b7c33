package require tcltest

namespace eval support {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        weyra-meas-[pid]-[clock clicks]]
    file mkdir $scratch
}

proc support::path {name} {
    variable scratch
    return [file join $scratch $name]
}

proc support::cleanup {} {
    variable scratch
    file delete -force $scratch
}

# wrdata layout: one header line of names, then %.8e fields
proc support::write_table {name names rows} {
    set path [support::path $name]
    set channel [open $path w]
    puts $channel " [join [lmap n $names {format %-15s $n}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap v $row {format %.8e $v}] {  }]"
    }
    close $channel
    return $path
}

proc support::write_text {name text} {
    set path [support::path $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# uneven frame grid with nodes at the wave corners
namespace eval support {
    variable offsets {0 0.03 0.11 0.2 0.25 0.26 0.3 0.37 0.44 0.5 0.58 0.65 0.71 0.75 0.77 0.84 0.9 0.96}
}

proc support::grid {stop frame} {
    variable offsets
    set count [expr {int(round($stop / $frame))}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        foreach offset $offsets {
            lappend times [expr {($k + $offset) * $frame}]
        }
    }
    lappend times [expr {$count * $frame}]
    return $times
}

# piecewise-linear waves of the frame phase
proc support::lines {phase corners} {
    set phase [expr {$phase - floor($phase)}]
    if {$phase > 1 - 1e-9} {
        set phase 0.0
    }
    set previous ""
    foreach {p v} $corners {
        if {$previous ne "" && $phase <= $p} {
            lassign $previous p0 v0
            return [expr {$v0 + ($phase - $p0) / ($p - $p0) * ($v - $v0)}]
        }
        set previous [list $p $v]
    }
    return $v
}

# zero mean, peak 1
proc support::wave {phase} {
    return [support::lines $phase {0 0 0.25 1 0.5 0 0.75 -1 1 0}]
}

# starts at 0, peak to peak 1
proc support::ripple {phase} {
    return [support::lines $phase {0 0 0.3 0.6666666666666666 0.65 -0.3333333333333333 1 0}]
}

# run a meas script, returns exit, stdout, stderr
proc support::run {script args} {
    variable root
    set out [support::path stdout.txt]
    set err [support::path stderr.txt]
    set code [catch {
        exec [info nameofexecutable] [file join $root meas $script] {*}$args > $out 2> $err
    } message options]
    set exit 0
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "could not run $script: $message"
        }
        set exit [lindex $status 2]
    }
    set text {}
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend text [read $channel]
        close $channel
    }
    lassign $text stdout stderr
    return [list $exit [string trimright $stdout \n] [string trim $stderr]]
}

# figures of a passing run, no stray lines
proc support::figures {result} {
    lassign $result exit output stderr
    if {$exit != 0} {
        error "exit $exit: $stderr"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "figure $name printed twice"
            }
            dict set figures $name $value
        } elseif {![string match "contrib *" $line]} {
            error "stray line '$line'"
        }
    }
    return $figures
}

proc support::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# compare with name {value tolerance}
proc support::check {figures expected} {
    set problems {}
    dict for {name entry} $expected {
        lassign $entry value tolerance
        if {![dict exists $figures $name]} {
            lappend problems "$name missing"
        } elseif {![support::near [dict get $figures $name] $value $tolerance]} {
            lappend problems "$name = [dict get $figures $name], expected $value +- $tolerance"
        }
    }
    return [join $problems "; "]
}

# failed run, silent on stdout
proc support::failure {result pattern} {
    lassign $result exit output stderr
    if {$exit == 0} {
        return "exit 0 with output '$output'"
    }
    if {$output ne ""} {
        return "output '$output' from a failed run"
    }
    if {![string match -nocase $pattern $stderr]} {
        return "stderr '$stderr' does not match '$pattern'"
    }
    return ok
}
