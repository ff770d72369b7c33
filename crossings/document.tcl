source [file join [file dirname [file dirname [file normalize [info script]]]] meas measure.tcl]

namespace eval document {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable nonfinite {[-+]?(?:nan|inf(?:inity)?)}
}

proc document::text {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tables of a configuration and of the files that it includes, in file order.
# only keys on one line are read, which covers corners and rows.
proc document::tables {path} {
    set tables {}
    set current {}
    set table ""
    foreach line [split [document::text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$table ne ""} {
                lappend tables [list $table $current]
            }
            set table $name
            set current {}
        } elseif {[regexp {^([A-Za-z_]+)\s*=\s*"?([^"]*?)"?\s*(?:#.*)?$} $line -> key value]} {
            if {$table eq "" && $key eq "include"} {
                lappend tables {*}[document::tables $value]
            } elseif {$table ne ""} {
                dict set current $key $value
            }
        }
    }
    if {$table ne ""} {
        lappend tables [list $table $current]
    }
    return $tables
}

proc document::passives {corner} {
    if {[dict exists $corner res]} {
        return "res [dict get $corner res], cap [dict get $corner cap]"
    }
    return "typical"
}

proc document::describe {corner} {
    set words [list "process [dict get $corner process]" "[dict get $corner vdd] V" "[dict get $corner temp] C"]
    if {[dict exists $corner res]} {
        lappend words "res [dict get $corner res]" "cap [dict get $corner cap]"
    } else {
        lappend words "res and cap typical"
    }
    return [join $words ", "]
}

# figures of one run folder from the deck's log and the script's.
# a figure printed as nan or inf is kept, so that it shows in the table.
proc document::figures {folder} {
    variable number
    variable nonfinite
    set figures {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        foreach line [split [document::text $path] \n] {
            if {[regexp -nocase "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*) = ($number|$nonfinite)\\s*\$" $line -> name value]} {
                lappend figures $name $value
            }
        }
    }
    return $figures
}

proc document::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc document::finite {value} {
    return [expr {[string is double -strict $value] && [measure::finite $value]}]
}

proc document::value {value} {
    if {[document::finite $value]} {
        return [format %.5g $value]
    }
    return $value
}

proc document::limit {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]$unit"
    }
    return "at most [dict get $row max]$unit"
}

# a value against a row's limit, for rows that signoff did not judge in the run
proc document::within {value row} {
    if {![document::finite $value]} {
        return 0
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return 0
    }
    return 1
}

# one cell of a list-table row, the first with its row marker
proc document::cell {text {first 0}} {
    set text [string trim [string map {\n " " * \\* | \\|} $text]]
    set marker [expr {$first ? "   * -" : "     -"}]
    return [string trimright "$marker $text"]
}

proc document::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach text $row {
            lappend lines [document::cell $text $first]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc document::main {arguments} {
    set options [measure::options $arguments {
        runs      {file {}}
        config    {file {}}
        crossings {text {}}
        benches   {text {}}
        command   {text {}}
        out       {file {}}
    }]
    dict with options {}
    set commit [string trim [document::text [file join $runs commit]]]
    if {$commit eq ""} {
        error "[file join $runs commit]: empty"
    }

    # rows and corners
    set judged {}
    set rows {}
    set corners {}
    set drawn {}
    foreach entry [document::tables $config] {
        lassign $entry table keys
        if {$table eq "spec" && [dict exists $keys figure]
                && ([dict exists $keys min] || [dict exists $keys max])} {
            dict lappend judged [dict get $keys figure] [dict get $keys name]
            dict set rows [dict get $keys name] $keys
        }
        if {$table eq "corner"} {
            dict set corners [dict get $keys name] $keys
        }
        if {$table eq "cell" && [dict exists $keys layout]} {
            lappend drawn [dict get $keys name]
        }
    }

    set problems {}
    set misses {}
    set summary {}
    set schematics {}
    set sections {}
    foreach crossing $crossings {
        if {![dict exists $corners $crossing]} {
            error "$config: no corner '$crossing'"
        }
        set corner [dict get $corners $crossing]
        set title "[dict get $corner process] at [dict get $corner temp] C and [dict get $corner vdd] V"
        if {[dict exists $corner res]} {
            append title ", res and cap [dict get $corner res]"
        }
        lappend sections $title [string repeat - [string length $title]] ""

        set table {}
        set verdicts {}
        set commands {}
        foreach bench $benches {
            set stem [file join $runs $bench.$crossing]
            set run [string trim [document::text $stem.command]]
            set status [string trim [document::text $stem.status]]
            set seconds [string trim [document::text $stem.seconds]]
            set log [split [string trim [document::text $stem.log]] \n]
            lappend commands "- $bench, exit $status, $seconds s: ``$run``"

            # signoff sim exits 1 for a missed row too, so only a run without
            # figures or a row without a value counts as stopped
            set states {}
            set unmeasured 0
            foreach line $log {
                if {[regexp {^row ([A-Za-z0-9_]+), ([^:]*)} $line -> row state]} {
                    set state [string trim $state]
                    dict set states $row $state
                    lappend verdicts "- [string range $line 4 end]"
                    if {[string match "not measured*" $state]} {
                        incr unmeasured
                    }
                } elseif {[regexp {Schematic of ([^;]*);} $line -> cells]} {
                    set schematics [lsort -unique [concat $schematics [split [string map {" " ""} $cells] ,]]]
                }
            }

            set folders [lsort [glob -nocomplain -type d -directory [file join $stem spec $bench] *]]
            set found 0
            set nonfinite 0
            foreach folder $folders {
                set condition [string range [file tail $folder] [string length $crossing] end]
                regsub {^_} $condition {} condition
                regsub {_([^_]*)$} $condition {=\1} condition
                if {$condition eq ""} {
                    set condition default
                }
                foreach {name value} [document::figures $folder] {
                    incr found
                    if {![document::finite $value]} {
                        incr nonfinite
                    }
                    set limits {}
                    set readings {}
                    if {[dict exists $judged $bench.$name]} {
                        foreach row [dict get $judged $bench.$name] {
                            set keys [dict get $rows $row]
                            set label $row
                            if {[dict exists $keys stretch] && [dict get $keys stretch] eq "true"} {
                                append label " (stretch)"
                            }
                            if {[dict exists $states $row]} {
                                set reading [dict get $states $row]
                                set missed [expr {![string match "met*" $reading]}]
                            } elseif {[document::within $value $keys]} {
                                set reading "within, not judged by signoff"
                                set missed 0
                            } else {
                                set reading "missed, not judged by signoff"
                                set missed 1
                            }
                            lappend limits "$label, [document::limit $keys]"
                            lappend readings $reading
                            set entries {}
                            if {[dict exists $summary $row $crossing]} {
                                set entries [dict get $summary $row $crossing]
                            }
                            dict set summary $row $crossing [linsert $entries end [list $value $missed]]
                            if {$missed} {
                                lappend misses [list $crossing $bench.$name [document::value $value] \
                                    $condition "$label, [document::limit $keys]" $reading]
                            }
                        }
                    }
                    lappend table [list $bench.$name [document::value $value] $condition \
                        [join $limits {; }] [join $readings {; }]]
                }
            }
            if {$found == 0 || $nonfinite > 0 || $unmeasured > 0 || ($status != 0 && [dict size $states] == 0)} {
                set errors [lsearch -all -inline -not -regexp $log {^(row |Not a sign-off|\s*$)}]
                lappend problems "$bench at $crossing: exit $status, $found figure(s), $nonfinite not finite"
                set value [expr {$found == 0 ? "no figures" : "$nonfinite of $found not finite"}]
                lappend table [list $bench $value "exit $status" "" [join $errors { }]]
                lappend misses [list $crossing $bench $value "exit $status" "" [join $errors { }]]
                if {[dict size $states] == 0} {
                    lappend verdicts "- $bench stopped with exit $status: [join $errors { }]"
                }
            }
        }
        lappend sections "Corner $crossing: [document::describe $corner]." ""
        lappend sections {*}[document::table {34 12 12 26 16} {figure value condition "row and limit" verdict} $table]
        lappend sections "Verdicts printed by signoff:" "" {*}$verdicts "" \
            "Commands, with their exit status and wall time:" "" {*}$commands ""
    }

    # the document
    set lines {}
    lappend lines ".. generated by crossings/document.tcl (make crossings) from the runs in $runs; edits are lost" ""
    lappend lines "Crossings of the specification's ranges" "=======================================" ""
    lappend lines "The rows of Weyra are signed off at tt, ss_cold and ff_hot. The crossings" \
        "below combine the ends of the specification's ranges in other ways: a fast" \
        "or slow process at the low supply and 85 C, a slow process at the low supply" \
        "and -40 C with low resistance and capacitance, and a fast process at the high" \
        "supply and 85 C with high resistance and capacitance. Each bench ran once at" \
        "every crossing without mismatch, from $config, which adds these" \
        "corners to the sign-off configuration. The runs were made by" \
        "``$command`` on commit $commit. CI does not run them." ""
    if {[llength $drawn] > 0 && [llength $schematics] > 0} {
        lappend lines "[document::series $drawn] simulate as extracted layouts with their" \
            "capacitances, and [document::series $schematics] as schematics. signoff" \
            "therefore says \"on the schematic\" in its verdicts." ""
    }
    lappend lines {*}[document::table {25 20 15 15 15} {crossing process supply temperature "res and cap"} \
        [lmap crossing $crossings {
            set corner [dict get $corners $crossing]
            list $crossing [dict get $corner process] "[dict get $corner vdd] V" \
                "[dict get $corner temp] C" [document::passives $corner]
        }]]

    set sampled [lmap row [dict keys $summary] {
        expr {[dict exists $rows $row samples] ? $row : [continue]}
    }]
    if {[llength $sampled] > 0} {
        lappend lines "The rows [document::series $sampled] are specified over mismatch samples," \
            "so signoff sim does not judge them in a run without mismatch. Their figures" \
            "are compared with the limit here and marked \"not judged by signoff\"." ""
    }

    lappend lines "Summary" "-------" ""
    lappend lines "Each cell gives the figure of the row, over every input common mode that the" \
        "bench ran, and says when it misses the limit." ""
    set header [list row limit {*}$crossings]
    set table {}
    dict for {row entries} $summary {
        set cells [list $row [document::limit [dict get $rows $row]]]
        foreach crossing $crossings {
            if {![dict exists $entries $crossing]} {
                lappend cells ""
                continue
            }
            set values {}
            set missed 0
            foreach entry [dict get $entries $crossing] {
                lassign $entry value miss
                lappend values $value
                set missed [expr {$missed || $miss}]
            }
            set finite [lsearch -all -inline -not -exact [lmap value $values {
                expr {[document::finite $value] ? $value : "x"}
            }] x]
            if {[llength $finite] == [llength $values]} {
                set low [document::value [tcl::mathfunc::min {*}$values]]
                set high [document::value [tcl::mathfunc::max {*}$values]]
                set text [expr {$low eq $high ? $low : "$low to $high"}]
            } else {
                set text [join $values ", "]
            }
            lappend cells [expr {$missed ? "$text, missed" : $text}]
        }
        lappend table $cells
    }
    set width [expr {60 / [llength $crossings]}]
    lappend lines {*}[document::table "22 18 [lrepeat [llength $crossings] $width]" $header $table]

    lappend lines "Misses" "------" ""
    if {[llength $misses] == 0} {
        lappend lines "Every figure is within the limit of its row at every crossing, and every run" \
            "gave its figures." ""
    } else {
        lappend lines "These figures miss the limit of their row, or were not measured." ""
        lappend lines {*}[document::table {20 20 10 10 24 16} {crossing figure value condition "row and limit" verdict} $misses]
    }
    lappend lines {*}$sections

    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $problems
}

if {[catch {document::main $argv} problems]} {
    puts stderr "[file tail $argv0]: error: $problems"
    exit 1
}
if {[llength $problems] > 0} {
    puts stderr "[file tail $argv0]: [join $problems {; }]"
    exit 1
}
exit 0
