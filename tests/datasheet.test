package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

proc rejection_case {name} {
    return [file join $support::root tests cases rejection $name.csv]
}

proc values_case {} {
    return [file join $support::root tests cases characteristics values.csv]
}

# rejection table: blocks of sample, ripple_off, ripple, rejection and the mark
proc samples_table {values args} {
    set table [support::path samples.table]
    file delete $table
    set result [support::run rejection_samples.tcl --values $values --table $table {*}$args]
    set blocks {}
    if {[file exists $table]} {
        set channel [open $table r]
        set text [string trim [read $channel]]
        close $channel
        foreach block [split [regsub -all {\n\n\n} $text \x01] \x01] {
            lappend blocks [lmap line [lrange [split $block \n] 1 end] {
                list [lindex $line 0] [lindex $line 4]
            }]
        }
    }
    return [list $result $blocks]
}

proc marked {blocks} {
    lmap block $blocks {
        lindex [lsearch -inline -index 1 $block 1] 0
    }
}

# characteristics table: parameter and conditions with the seven columns after them
proc characteristics {values} {
    set out [support::path characteristics.rst]
    file delete $out
    set code [catch {
        exec [info nameofexecutable] [file join $support::root doc characteristics.tcl] \
            --values $values --out $out --run "a test run" --samples 2 2>@1
    } message]
    if {$code} {
        return -code error $message
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach entry [lrange [split [regsub -all {\n   \* - } $text \x01] \x01] 1 end] {
        lappend rows [lmap field [split [regsub -all {\n     - ?} $entry \x02] \x02] {
            string trim $field
        }]
    }
    return [list $text $rows]
}

proc characteristic {rows parameter conditions} {
    foreach row $rows {
        if {[lindex $row 0] eq $parameter && [string match $conditions [lindex $row 1]]} {
            return [lrange $row 2 end]
        }
    }
    error "no row '$parameter' with '$conditions'"
}

test datasheet-1 {largest sample marked in the middle, first and last} -body {
    list [marked [lindex [samples_table [rejection_case largest_middle]] 1]] \
        [marked [lindex [samples_table [rejection_case largest_first]] 1]] \
        [marked [lindex [samples_table [rejection_case largest_last]] 1]]
} -result {{3 4 4} {1 1 1} {6 6 6}}

test datasheet-2 {every sample of every corner, in order} -body {
    lmap block [lindex [samples_table [rejection_case largest_middle]] 1] {
        lmap row $block {lindex $row 0}
    }
} -result {{1 2 3 4 5 6} {1 2 3 4 5 6} {1 2 3 4 5 6}}

test datasheet-3 {a tie on the largest ripple marks the lower rejection, as make rejection does} -body {
    set figures [support::figures [lindex [samples_table [rejection_case tie]] 0]]
    set rejection [support::figures [support::run rejection.tcl --values [rejection_case tie]]]
    expr {[dict get $figures ff_hot_sample] == [dict get $rejection ff_hot_sample]}
} -result 1

test datasheet-4 {a missing sample fails} -body {
    support::failure [lindex [samples_table [rejection_case missing_sample]] 0] {*ss_cold: 5 sample(s)*}
} -result ok

test datasheet-5 {a garbled value fails} -body {
    support::failure [lindex [samples_table [rejection_case garbled]] 0] {*not a number*}
} -result ok

test datasheet-6 {no ripple row fails} -body {
    set path [support::write_text noripple.csv "row,where,value,unit,netlist\nripple_off,tt sample 1,120.0,uV,schematic\nrejection,tt sample 1,41.0,dB,schematic\n"]
    support::failure [lindex [samples_table $path --corners tt --samples 1] 0] {*no row 'ripple'*}
} -result ok

test datasheet-7 {min, typ as the mean of the tt samples, max and a miss} -body {
    lassign [characteristics [values_case]] text rows
    characteristic $rows "Input offset voltage, magnitude" *
} -result {0.500 2 16 uV {15 or less} no {extracted core}}

test datasheet-8 {a lower limit, met and missed} -body {
    lassign [characteristics [values_case]] text rows
    list [characteristic $rows "Phase margin" *] [characteristic $rows "Ripple rejection" *]
} -result {{69.3 72.8 73.1 deg {55 or more} yes {extracted core}} {30 43 47 dB {40 or more} no {extracted core}}}

test datasheet-14 {rejection of the sample with the largest loop-off ripple at each corner} -body {
    lassign [characteristics [values_case]] text rows
    characteristic $rows "Ripple rejection, sample with the largest loop-off ripple" *
} -result {44 45 47 dB {40 or more} yes {extracted core}}

test datasheet-9 {two rows pooled, typ from tt of the first} -body {
    lassign [characteristics [values_case]] text rows
    characteristic $rows "Smallest tail, mirror or cascode voltage" *
} -result {0.168 0.250 0.250 V {0.15 or more} yes {extracted core}}

test datasheet-10 {one figure gives typ alone} -body {
    lassign [characteristics [values_case]] text rows
    list [characteristic $rows "Supply current" *] [characteristic $rows "Sequencer hold slack" *]
} -result {{{} 30.1 {} uA {60 or less} yes {extracted core}} {{} 0.159 {} ns {0 or more} yes {routed netlist}}}

test datasheet-11 {the file says what made it} -body {
    lassign [characteristics [values_case]] text rows
    lindex [split $text \n] 0
} -result {.. generated by doc/characteristics.tcl from the spec/values.csv of a test run}

test datasheet-12 {a missing row fails} -body {
    set path [support::write_text short.csv "row,where,value,unit,netlist\noffset,tt sample 1,1.0,uV,schematic\n"]
    characteristics $path
} -returnCodes error -match glob -result {*no row 'ripple'*}

test datasheet-13 {a garbled value fails} -body {
    set channel [open [values_case] r]
    set text [read $channel]
    close $channel
    characteristics [support::write_text garbled.csv [string map {137.1, 137.1x,} $text]]
} -returnCodes error -match glob -result {*dc_gain at ss_cold is '137.1x'*}

support::cleanup
cleanupTests
