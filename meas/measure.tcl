namespace eval measure {
    variable number {[-+]?(?:(?:\d+\.\d*|\.\d+|\d+)[eE][-+]?\d+|\d+\.\d*|\.\d+|0|[1-9]\d*)}
    variable figures {}
}

# data files

proc measure::read {path} {
    variable number
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "$path: header has $width name(s), a scale and at least one vector are needed"
    }
    foreach name $names {
        if {[regexp "^$number\$" $name]} {
            error "$path: line 1 is not a header of names (found '$name')"
        }
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} {
        error "$path: header only, no data rows"
    }

    # rows
    # fields are screened in bulk for speed and a failure is traced to its line after.
    # integers with a leading zero are refused because expr reads them as octal.
    set body [join $rows \n]
    if {[regexp {[^-+0-9.eE \t\r\n]} $body]
            || [regexp {(?:^|\s)[-+]?0[0-9]+(?=\s|$)} $body]} {
        measure::bad_field $path $rows
    }
    set lineno 1
    foreach line $rows {
        incr lineno
        if {[llength $line] != $width} {
            error "$path: line $lineno: [llength $line] field(s), header has $width"
        }
    }
    set flat [join $rows " "]
    if {[catch {::tcl::mathop::+ {*}$flat} sum] || ![measure::finite $sum]} {
        measure::bad_field $path $rows
    }

    # columns
    set variables {}
    set clear {}
    set store {}
    set result {}
    for {set index 0} {$index < $width} {incr index} {
        lappend variables v$index
        append clear "set c$index {}\n"
        append store "lappend c$index \$v$index\n"
        append result " \$c$index"
    }
    set split [list {variables flat} "$clear foreach \$variables \$flat {$store}\n list $result"]
    set columns [apply $split $variables $flat]

    # scale
    set scale [lindex $columns 0]
    set previous [lindex $scale 0]
    set lineno 2
    foreach value [lrange $scale 1 end] {
        incr lineno
        if {$value < $previous} {
            error "$path: line $lineno: scale [lindex $names 0] goes back from $previous to $value"
        }
        set previous $value
    }

    return [dict create path $path names $names columns $columns]
}

proc measure::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {inf|nan} $value]}]
}

proc measure::bad_field {path rows} {
    variable number
    set lineno 1
    foreach line $rows {
        incr lineno
        foreach field [regexp -all -inline {\S+} $line] {
            if {![regexp "^$number\$" $field]} {
                error "$path: line $lineno: non-numeric field '$field'"
            }
            if {![measure::finite [expr {double($field)}]]} {
                error "$path: line $lineno: field '$field' is out of range"
            }
        }
    }
}

proc measure::column {data name} {
    set names [dict get $data names]
    set found [lsearch -all -exact $names $name]
    if {[llength $found] == 0} {
        error "[dict get $data path]: no column '$name' (has [join $names {, }])"
    }
    if {[llength $found] > 1} {
        error "[dict get $data path]: column '$name' appears [llength $found] times (a complex vector?)"
    }
    return [lindex [dict get $data columns] [lindex $found 0]]
}

proc measure::scale {data} {
    return [lindex [dict get $data columns] 0]
}

proc measure::names {data} {
    return [dict get $data names]
}

# interpolation and integrals

# last point at or below
proc measure::locate {x at} {
    set low 0
    set high [expr {[llength $x] - 1}]
    if {$high < 1} {
        error "need at least two points"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $x $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# the scale is printed to nine digits, so an end that misses the data by a part in 1e7
# still counts as inside.
proc measure::inside {x from to {what span}} {
    set first [lindex $x 0]
    set last [lindex $x end]
    set slack [expr {1e-7 * max(abs($first), abs($last))}]
    if {$to < $from} {
        error "$what ends at $to before it starts at $from"
    }
    if {$from < $first - $slack || $to > $last + $slack} {
        if {$from == $to} {
            error "$what $from lies outside the data \[$first, $last\]"
        }
        error "$what \[$from, $to\] runs outside the data \[$first, $last\]"
    }
}

# the two points either side of at, as x0 x1 y0 y1
proc measure::bracket {x y at} {
    measure::inside $x $at $at "point"
    set i [measure::locate $x $at]
    return [list [lindex $x $i] [lindex $x $i+1] [lindex $y $i] [lindex $y $i+1]]
}

proc measure::interpolate {x y at} {
    lassign [measure::bracket $x $y $at] x0 x1 y0 y1
    if {$x1 == $x0} {
        return [expr {double($y1)}]
    }
    set fraction [expr {($at - $x0) / double($x1 - $x0)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# log x, optionally log y
proc measure::interpolate_log {x y at {loglog 0}} {
    if {$at <= 0} {
        error "log interpolation at $at, which is not positive"
    }
    lassign [measure::bracket $x $y $at] x0 x1 y0 y1
    if {$x0 <= 0} {
        error "log interpolation over a non-positive abscissa $x0"
    }
    if {$loglog && ($y0 <= 0 || $y1 <= 0)} {
        error "log interpolation over a non-positive value near $at"
    }
    if {$x1 == $x0} {
        return [expr {double($y1)}]
    }
    set fraction [expr {log($at / double($x0)) / log($x1 / double($x0))}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    if {$loglog} {
        return [expr {exp(log($y0) + $fraction * (log($y1) - log($y0)))}]
    }
    return [expr {$y0 + $fraction * ($y1 - $y0)}]
}

# span with interpolated ends
proc measure::span {x y from to} {
    measure::inside $x $from $to
    set first [lindex $x 0]
    set last [lindex $x end]
    set from [expr {min(max($from, $first), $last)}]
    set to [expr {min(max($to, $first), $last)}]

    set start [expr {[measure::locate $x $from] + 1}]
    set stop [expr {[measure::locate $x $to] + 1}]
    set xs [list $from]
    set ys [list [measure::interpolate $x $y $from]]
    foreach xi [lrange $x $start $stop] yi [lrange $y $start $stop] {
        if {$xi > $from && $xi < $to} {
            lappend xs $xi
            lappend ys $yi
        }
    }
    lappend xs $to
    lappend ys [measure::interpolate $x $y $to]
    return [list $xs $ys]
}

proc measure::integral {x y from to} {
    lassign [measure::span $x $y $from $to] xs ys
    set sum 0.0
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set sum [expr {$sum + 0.5 * ($x1 - $x0) * ($y0 + $y1)}]
        set x0 $x1
        set y0 $y1
    }
    return $sum
}

proc measure::mean {x y from to} {
    if {$to <= $from} {
        error "mean over an empty span \[$from, $to\]"
    }
    return [expr {[measure::integral $x $y $from $to] / ($to - $from)}]
}

# tone amplitude
# every linear segment is integrated against sin and cos in closed form, so uneven
# steps cost no accuracy.
proc measure::fourier {x y from to frequency} {
    if {$frequency <= 0} {
        error "fourier at frequency $frequency, which is not positive"
    }
    lassign [measure::span $x $y $from $to] xs ys
    set w [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set a 0.0
    set ya [lindex $ys 0]
    set sa 0.0
    set ca 1.0
    foreach xb [lrange $xs 1 end] yb [lrange $ys 1 end] {
        set b [expr {$xb - $from}]
        set h [expr {$b - $a}]
        set sb [expr {sin($w * $b)}]
        set cb [expr {cos($w * $b)}]
        if {$h > 0} {
            set slope [expr {($yb - $ya) / $h}]
            set half [expr {sin(0.5 * $w * $h)}]
            set middle [expr {0.5 * $w * ($a + $b)}]
            set dcos [expr {-2.0 * sin($middle) * $half}]
            set dsin [expr {2.0 * cos($middle) * $half}]
            set cosine [expr {$cosine + ($yb * $sb - $ya * $sa) / $w + $slope * $dcos / ($w * $w)}]
            set sine [expr {$sine - ($yb * $cb - $ya * $ca) / $w + $slope * $dsin / ($w * $w)}]
        }
        set a $b
        set ya $yb
        set sa $sb
        set ca $cb
    }
    set length [expr {double($to - $from)}]
    return [expr {2.0 / $length * hypot($cosine, $sine)}]
}

proc measure::whole {value what} {
    set rounded [expr {round($value)}]
    if {$rounded < 1 || abs($value - $rounded) > 1e-6 * max(1.0, abs($value))} {
        error "$what is $value, not a whole number"
    }
    return $rounded
}

# synchronous frame average
# each frame is linear between the simulator's points, so the mean of the frames is
# linear between the union of those points, taken as phases within the frame. the mean
# is swept through that union: at a point of one frame the slope of that frame changes,
# and at a time written twice its value steps. so the average holds every glitch that
# the points hold, wherever it lies against the frame. returns phase value pairs, from
# phase 0 to the frame; a step gives two pairs at one phase.
proc measure::frame_average {x y from length frame} {
    set count [measure::whole [expr {double($length) / $frame}] "window / frame"]
    measure::inside $x $from [expr {$from + $length}] "window"
    set events {}
    set total 0.0
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$from + $k * double($frame)}]
        lassign [measure::span $x $y $start [expr {$start + $frame}]] xs ys
        set x0 [lindex $xs 0]
        set y0 [lindex $ys 0]
        set total [expr {$total + $y0}]
        set slope 0.0
        foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
            if {$x1 == $x0} {
                lappend events [list [expr {$x0 - $start}] 0.0 [expr {$y1 - $y0}]]
            } else {
                set next [expr {($y1 - $y0) / ($x1 - $x0)}]
                lappend events [list [expr {$x0 - $start}] [expr {$next - $slope}] 0.0]
                set slope $next
            }
            set x0 $x1
            set y0 $y1
        }
        lappend events [list [expr {$x0 - $start}] [expr {-$slope}] 0.0]
    }

    # sums over the frames: total is the value, slope its slope; turn and step collect
    # the changes at the phase reached, which take effect once it is left.
    set pairs {}
    set at 0.0
    set slope 0.0
    set turn 0.0
    set step 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event phase change jump
        if {$phase > $at} {
            if {$step != 0.0} {
                lappend pairs $at [expr {$total / $count}]
                set total [expr {$total + $step}]
            }
            lappend pairs $at [expr {$total / $count}]
            set slope [expr {$slope + $turn}]
            set total [expr {$total + $slope * ($phase - $at)}]
            set at $phase
            set turn 0.0
            set step 0.0
        }
        set turn [expr {$turn + $change}]
        set step [expr {$step + $jump}]
    }
    if {$step != 0.0} {
        lappend pairs $at [expr {$total / $count}]
        set total [expr {$total + $step}]
    }
    lappend pairs $at [expr {$total / $count}]
    return $pairs
}

# the values of the frame average
proc measure::synchronous {x y from length frame} {
    return [lmap {phase value} [measure::frame_average $x $y $from $length $frame] {set value}]
}

proc measure::peak_to_peak {values} {
    if {[llength $values] == 0} {
        error "peak to peak of no values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# means of whole frames
proc measure::frame_means {x y from frame} {
    if {$frame <= 0} {
        error "frame $frame is not positive"
    }
    set last [lindex $x end]
    set count [expr {int(floor(($last - $from) / double($frame) + 1e-6))}]
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$from + $k * double($frame)}]
        lappend means [measure::mean $x $y $start [expr {$start + $frame}]]
    }
    return $means
}

# unwrap in degrees
proc measure::unwrap {phase} {
    set turns 0.0
    set previous ""
    set result {}
    foreach value $phase {
        if {$previous ne ""} {
            set step [expr {$value - $previous}]
            set turns [expr {$turns - 360.0 * round($step / 360.0)}]
        }
        lappend result [expr {$value + $turns}]
        set previous $value
    }
    return $result
}

# first fall through level, log x
proc measure::falling_crossing {x y level} {
    set n [llength $x]
    for {set i 0} {$i < $n - 1} {incr i} {
        set y0 [lindex $y $i]
        set y1 [lindex $y $i+1]
        if {$y0 >= $level && $y1 < $level} {
            set x0 [lindex $x $i]
            set x1 [lindex $x $i+1]
            if {$x0 <= 0} {
                error "crossing at a non-positive abscissa $x0"
            }
            set fraction [expr {($level - $y0) / double($y1 - $y0)}]
            set at [expr {exp(log($x0) + $fraction * (log($x1) - log($x0)))}]
            return [list $at $fraction $i]
        }
    }
    error "no fall through $level"
}

# every pass through level in one direction, linear in x
proc measure::crossings {x y level direction} {
    switch -- $direction {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {error "crossing direction '$direction', expected rise or fall"}
    }
    if {[llength $x] != [llength $y]} {
        error "crossings of [llength $y] values on a scale of [llength $x]"
    }
    set times {}
    set x0 [lindex $x 0]
    set d0 [expr {$sign * ([lindex $y 0] - $level)}]
    foreach x1 [lrange $x 1 end] y1 [lrange $y 1 end] {
        set d1 [expr {$sign * ($y1 - $level)}]
        if {$d0 < 0 && $d1 >= 0} {
            lappend times [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
        }
        set x0 $x1
        set d0 $d1
    }
    return $times
}

# frame starts from integrate
# integrate rises at the end of the gap that opens every frame, so each frame starts
# one gap before that edge. starts after `after` and up to `until` are kept, and each
# must lie within a frame of both ends and one frame from the next.
proc measure::frame_starts {x integrate gap frame after until what} {
    set slack [expr {1e-3 * $frame}]
    set low [tcl::mathfunc::min {*}$integrate]
    set high [tcl::mathfunc::max {*}$integrate]
    set starts {}
    foreach edge [measure::crossings $x $integrate [expr {0.5 * ($low + $high)}] rise] {
        set start [expr {$edge - $gap}]
        if {$start > $after && $start <= $until} {
            lappend starts $start
        }
    }
    if {[llength $starts] == 0} {
        error "integrate never rises in $what"
    }
    if {[lindex $starts 0] - $after > $frame + $slack} {
        error "first frame start [lindex $starts 0] lies more than a frame after $what begins at $after"
    }
    if {$until - [lindex $starts end] > $frame + $slack} {
        error "last frame start [lindex $starts end] lies more than a frame before $what ends at $until"
    }
    foreach previous [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        if {abs($next - $previous - $frame) > $slack} {
            error "frame starts $previous and $next are not one frame apart"
        }
    }
    return $starts
}

# options and output

# spec entries are name {kind default}. files may repeat, and an empty default makes
# the option required.
proc measure::options {arguments spec} {
    variable number
    set values {}
    dict for {name entry} $spec {
        lassign $entry kind default
        if {$kind eq "files"} {
            dict set values $name {}
        } elseif {$default ne ""} {
            dict set values $name $default
        }
    }
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![string match --* $option]} {
            error "unexpected argument '$option'"
        }
        set name [string range $option 2 end]
        if {![dict exists $spec $name]} {
            error "unknown option $option (known: --[join [dict keys $spec] {, --}])"
        }
        if {[llength $arguments] == 0} {
            error "$option needs a value"
        }
        set arguments [lassign $arguments value]
        set kind [lindex [dict get $spec $name] 0]
        switch -- $kind {
            number - positive - count {
                if {![regexp "^$number\$" $value]} {
                    error "$option: '$value' is not a number"
                }
                if {$kind ne "number" && $value <= 0} {
                    error "$option: $value is not positive"
                }
                if {$kind eq "count" && ![regexp {^[1-9]\d*$} $value]} {
                    error "$option: $value is not a whole count"
                }
            }
        }
        if {$kind eq "files"} {
            dict lappend values $name $value
        } else {
            if {$name in $given} {
                error "$option given twice"
            }
            dict set values $name $value
        }
        lappend given $name
    }
    dict for {name entry} $spec {
        lassign $entry kind default
        if {$kind eq "files" && [llength [dict get $values $name]] == 0 && $default eq ""} {
            error "--$name is required"
        }
        if {![dict exists $values $name]} {
            if {$default eq ""} {
                error "--$name is required"
            }
        }
    }
    return $values
}

# a relative path missing from the working directory is also tried under SIGNOFF_DIR,
# where the simulator run leaves its files.
proc measure::locate_file {path} {
    if {[file pathtype $path] eq "relative" && ![file exists $path]
            && [info exists ::env(SIGNOFF_DIR)]} {
        set other [file join $::env(SIGNOFF_DIR) $path]
        if {[file exists $other]} {
            return $other
        }
    }
    return $path
}

proc measure::figure {name value} {
    variable figures
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    if {![measure::finite $value]} {
        error "$name is $value, not a finite number"
    }
    lappend figures $name [format %.7g $value]
}

proc measure::line {text} {
    variable figures
    lappend figures "" $text
}

# figures are held back until the end so that a failed run prints none.
proc measure::main {body} {
    variable figures
    set figures {}
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: error: $message"
        exit 1
    }
    foreach {name value} $figures {
        if {$name eq ""} {
            puts $value
        } else {
            puts "$name = $value"
        }
    }
    exit 0
}
