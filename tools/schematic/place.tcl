proc fail {message} {
    puts stderr "place: $message"
    exit 1
}

set path [lindex $argv 0]
set channel [open $path r]
fconfigure $channel -encoding utf-8
set lines [split [read $channel] \n]
close $channel

# edits from the drawing on stdin
set moves {}
set texts {}
set raw {}
set mode edit
foreach line [split [read stdin] \n] {
    if {$mode eq "raw"} {
        if {[string trim $line] ne ""} {
            lappend raw $line
        }
    } elseif {[string trim $line] eq "RAW"} {
        set mode raw
    } elseif {[string match "C *" $line]} {
        lassign [regexp -all -inline {\S+} $line] - name x y rotation flip
        dict set moves $name [list $x $y $rotation $flip]
    } elseif {[string match "T *" $line]} {
        set bar [string last | $line]
        dict lappend texts [string range $line 2 $bar-1] [regexp -all -inline {\S+} [string range $line $bar+1 end]]
    }
}

# every wire and lab_pin of the schematic is dropped and replaced by the
# edits, so an edit list has to carry the whole drawing
set out {}
set placed {}
foreach line $lines {
    if {[string match "N *" $line] || [string match "C {devices/lab_pin.sym}*" $line]} {
        continue
    }
    if {[regexp {^(C \{[^\}]*\}) \S+ \S+ \d \d \{name=([^\s\}]+)(.*)$} $line -> symbol name rest]} {
        if {![dict exists $moves $name]} {
            fail "no place for $name"
        }
        lassign [dict get $moves $name] x y rotation flip
        dict set placed $name 1
        set line "$symbol $x $y $rotation $flip \{name=$name$rest"
    }
    if {[regexp {^T \{(.*)\} \S+ \S+ (\d) \d (.*)$} $line -> words rotation rest]} {
        if {![dict exists $texts $words] || [llength [dict get $texts $words]] == 0} {
            fail "no place for text $words"
        }
        set queue [dict get $texts $words]
        lassign [lindex $queue 0] x y flip
        dict set texts $words [lrange $queue 1 end]
        if {$flip eq ""} {
            set flip 0
        }
        set line "T {$words} $x $y $rotation $flip $rest"
    }
    lappend out $line
}

# anything drawn but not found
set left {}
foreach name [dict keys $moves] {
    if {![dict exists $placed $name]} {
        lappend left $name
    }
}
dict for {words queue} $texts {
    if {[llength $queue] > 0} {
        lappend left $words
    }
}
if {[llength $left] > 0} {
    fail "not in $path: [join [lsort -unique $left] {, }]"
}

while {[llength $out] > 0 && [lindex $out end] eq ""} {
    set out [lrange $out 0 end-1]
}
set channel [open $path w]
fconfigure $channel -encoding utf-8 -translation lf
puts $channel [join [list {*}$out {*}$raw] \n]
close $channel
