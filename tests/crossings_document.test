package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc crossings_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one crossing, cold_low, with the closed and startup benches. figures maps a
# bench to the post.log of its run, or to {} for a run that left no folder.
proc crossings_runs {name figures args} {
    set options [dict merge {commit 0d0b410 logs {} status {} conditions {}} $args]
    set root [support::path $name]
    file delete -force $root
    crossings_write [file join $root limits.toml] [join {
        {[[spec]]}
        {name = "offset"}
        {figure = "closed.offset_uv"}
        {max = 15}
        {unit = "uV"}
        {}
        {[[spec]]}
        {name = "rejection"}
        {figure = "closed.rejection_db"}
        {min = 40}
        {unit = "dB"}
        {}
        {[[spec]]}
        {name = "gain"}
        {figure = "closed.gain_db"}
        {min = 39.5}
        {max = 40.1}
        {unit = "dB"}
        {}
        {[[spec]]}
        {name = "startup"}
        {figure = "startup.settle_us"}
        {max = 1000}
        {unit = "us"}
        {}
    } \n]
    crossings_write [file join $root config.toml] [join [list \
        "include = \"[file join $root limits.toml]\"" "" \
        {[[cell]]} {name = "weyra_gm1"} {layout = "gm1.gds"} "" \
        {[[corner]]} {name = "cold_low"} {process = "ss"} {vdd = 1.62} {temp = -40} \
        {res = "low"} {cap = "low"} ""] \n]
    set runs [file join $root runs]
    file mkdir $runs
    if {[dict get $options commit] ne ""} {
        crossings_write [file join $runs commit] "[dict get $options commit]\n"
    }
    dict for {bench post} $figures {
        set stem [file join $runs $bench.cold_low]
        crossings_write $stem.command "signoff sim config.toml $bench --corner cold_low\n"
        set status 0
        if {[dict exists $options status $bench]} {
            set status [dict get $options status $bench]
        }
        crossings_write $stem.status "$status\n"
        crossings_write $stem.seconds "12\n"
        set log ""
        if {[dict exists $options logs $bench]} {
            set log [dict get $options logs $bench]
        }
        crossings_write $stem.log "$log\nNot a sign-off. Schematic of weyra_out, weyra_gm2; runs in $stem/spec\n"
        if {$post ne ""} {
            crossings_write [file join $stem spec $bench cold_low post.log] $post
        }
        if {[dict exists $options conditions $bench]} {
            dict for {suffix text} [dict get $options conditions $bench] {
                crossings_write [file join $stem spec $bench cold_low$suffix post.log] $text
            }
        }
    }
    return $root
}

proc crossings_document {root args} {
    set out [file join $root crossings.rst]
    set code [catch {
        exec [info nameofexecutable] [file join $support::root crossings document.tcl] \
            --runs [file join $root runs] --config [file join $root config.toml] \
            --crossings cold_low --benches {closed startup} --out $out \
            --command "make crossings" {*}$args 2>@1
    } message]
    set text ""
    if {[file exists $out]} {
        set channel [open $out r]
        set text [read $channel]
        close $channel
    }
    return [list $code [string trim $message] $text]
}

# a table line of the document, from its figure to its verdict
proc crossings_row {text figure {condition default}} {
    set lines [split $text \n]
    foreach index [lsearch -all $lines "   \\* - $figure"] {
        set cells [lmap line [lrange $lines $index [expr {$index + 4}]] {regsub {^\s*\*?\s*- ?} $line {}}]
        if {[lindex $cells 2] eq $condition} {
            return $cells
        }
    }
    return {}
}

# a summary line, from its row through the one crossing
proc crossings_summary {text row} {
    set start [string first "\nSummary\n" $text]
    set lines [split [string range $text $start [string first "\nMisses\n" $text]] \n]
    set index [lsearch $lines "   \\* - $row"]
    return [lmap line [lrange $lines $index [expr {$index + 2}]] {regsub {^\s*\*?\s*- ?} $line {}}]
}

proc crossings_misses {text} {
    set start [string first "\nMisses\n" $text]
    set stop [string first "\nss at -40 C" $text]
    return [string range $text $start $stop]
}

set startup_met {startup {settle_us = 200
} logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}}}

test document-1 {a value over a max row that signoff did not judge is a miss} -body {
    set root [crossings_runs missed_max [dict create closed "offset_uv = 16.5\nrejection_db = 45\n" \
        startup "settle_us = 200\n"] logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}}]
    lassign [crossings_document $root] code message text
    list $code [crossings_row $text closed.offset_uv] [crossings_row $text closed.rejection_db] \
        [string match "*closed.offset_uv*" [crossings_misses $text]] \
        [string match "*closed.rejection_db*" [crossings_misses $text]]
} -result {0 {closed.offset_uv 16.5 default {offset, at most 15 uV} {missed, not judged by signoff}} {closed.rejection_db 45 default {rejection, at least 40 dB} {within, not judged by signoff}} 1 0}

test document-2 {the other order, a value under a min row is the miss} -body {
    set root [crossings_runs missed_min [dict create closed "offset_uv = 3\nrejection_db = 12\n" \
        startup "settle_us = 200\n"] logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}}]
    lassign [crossings_document $root] code message text
    list $code [lindex [crossings_row $text closed.offset_uv] 4] [lindex [crossings_row $text closed.rejection_db] 4] \
        [string match "*closed.offset_uv*" [crossings_misses $text]] \
        [string match "*closed.rejection_db*" [crossings_misses $text]]
} -result {0 {within, not judged by signoff} {missed, not judged by signoff} 0 1}

test document-3 {signoff's verdict stands where it judged the row, per condition} -body {
    set root [crossings_runs judged [dict create closed "gain_db = 39.8\n" startup "settle_us = 1400\n"] logs {
        closed {row gain, met on the schematic: 39.8 dB (at least 39.5, at most 40.1) at cold_low}
        startup {row startup, missed on the schematic: 1400 us (at most 1000) at cold_low}
    } status {startup 1}]
    lassign [crossings_document $root] code message text
    list $code [lindex [crossings_row $text closed.gain_db] 4] [crossings_row $text startup.settle_us] \
        [string match "*startup.settle_us*" [crossings_misses $text]]
} -result {0 {met on the schematic} {startup.settle_us 1400 default {startup, at most 1000 us} {missed on the schematic}} 1}

test document-4 {a run that stopped is shown, listed as a miss and fails the script} -body {
    set root [crossings_runs stopped [dict create closed "offset_uv = 3\nrejection_db = 45\n" startup {}] \
        logs {startup {error: timestep too small}} status {startup 1}]
    lassign [crossings_document $root] code message text
    list $code [string match "*startup at cold_low: exit 1, 0 figure(s)*" $message] \
        [crossings_row $text startup "exit 1"] [string match "*startup stopped with exit 1: error: timestep too small*" $text] \
        [string match "*no figures*" [crossings_misses $text]]
} -result {1 1 {startup {no figures} {exit 1} {} {error: timestep too small}} 1 1}

test document-5 {a figure printed as nan is kept and fails the script} -body {
    set root [crossings_runs nan [dict create closed "offset_uv = nan\nrejection_db = 45\n" startup "settle_us = 200\n"] \
        logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}}]
    lassign [crossings_document $root] code message text
    list $code [string match "*closed at cold_low*1 not finite*" $message] \
        [lrange [crossings_row $text closed.offset_uv] 0 1] [lindex [crossings_row $text closed.offset_uv] 4]
} -result {1 1 {closed.offset_uv nan} {missed, not judged by signoff}}

test document-6 {a verdict without a colon still counts as not measured} -body {
    set root [crossings_runs unmeasured [dict create closed "offset_uv = 3\nrejection_db = 45\n" startup "other = 1\n"] \
        logs {startup {row startup, not measured}} status {startup 1}]
    lassign [crossings_document $root] code message text
    list $code [string match "*startup at cold_low*" $message] [string match "*- startup, not measured*" $text]
} -result {1 1 1}

test document-7 {the commit of the runs is named, and its absence fails} -body {
    set root [crossings_runs commit [dict create closed "offset_uv = 3\nrejection_db = 45\n" startup "settle_us = 200\n"] \
        logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}}]
    lassign [crossings_document $root] code message text
    set named [string match "*``make crossings`` on commit 0d0b410*" $text]
    set root [crossings_runs nocommit [dict create closed "offset_uv = 3\n" startup "settle_us = 200\n"] commit {}]
    lassign [crossings_document $root] code message text
    list $named $code [string match "*commit: no such file*" $message]
} -result {1 1 1}

test document-8 {every figure within its row gives an empty list of misses} -body {
    set root [crossings_runs clean [dict create closed "offset_uv = 3\nrejection_db = 45\ngain_db = 39.8\n" \
        startup "settle_us = 200\n"] logs {
        closed {row gain, met on the schematic: 39.8 dB (at least 39.5, at most 40.1) at cold_low}
        startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}
    }]
    lassign [crossings_document $root] code message text
    list $code [string match "*Every figure is within the limit of its row*" $text] \
        [string match "*weyra_gm1 simulate as extracted*weyra_gm2 and weyra_out as schematics*" $text]
} -result {0 1 1}

test document-9 {the summary spans the conditions and a miss in one marks the cell} -body {
    set root [crossings_runs summary [dict create closed "offset_uv = 3\nrejection_db = 45\n" startup "settle_us = 200\n"] \
        logs {startup {row startup, met on the schematic: 200 us (at most 1000) at cold_low}} \
        conditions {closed {_vicm_0 "offset_uv = 2\nrejection_db = 38\n" _vicm_0.2 "offset_uv = 4\nrejection_db = 47\n"}}]
    lassign [crossings_document $root] code message text
    list $code [crossings_summary $text offset] [crossings_summary $text rejection] \
        [lrange [crossings_row $text closed.rejection_db vicm=0] 1 2]
} -result {0 {offset {at most 15 uV} {2 to 4}} {rejection {at least 40 dB} {38 to 47, missed}} {38 vicm=0}}

support::cleanup
cleanupTests
