source [file join [file dirname [file normalize [info script]]] rejection.tcl]

# one block per corner for gnuplot's index, a row per sample, and a last column that
# marks the sample with the largest loop-off ripple, as make rejection picks it
proc rejection::table {arguments} {
    set options [measure::options $arguments {
        values  {file {}}
        table   {file {}}
        corners {text {tt ss_cold ff_hot}}
        samples {count 6}
    }]
    dict with options {}

    set path $values
    set values [rejection::read_values $path]
    set blocks {}
    foreach corner $corners {
        set found {}
        foreach {row unit} {ripple_off uV ripple uV rejection dB} {
            dict set found $row [rejection::samples $path $values $row $corner $unit]
        }
        set numbers [lsort -integer [dict keys [dict get $found rejection]]]
        foreach row {ripple_off ripple rejection} {
            set have [lsort -integer [dict keys [dict get $found $row]]]
            if {[llength $have] < $samples} {
                error "$corner: [llength $have] sample(s) of $row, $samples are needed"
            }
            if {$have ne $numbers} {
                error "$corner: samples of $row ([join $have {, }]) differ from those of rejection ([join $numbers {, }])"
            }
        }

        set chosen [lindex [rejection::largest [dict get $found ripple_off] [dict get $found rejection]] 0]

        set lines [list "# $corner: sample ripple_off_uvpp ripple_uvpp rejection_db largest"]
        foreach sample $numbers {
            lappend lines [format "%d %.6g %.6g %.6g %d" $sample \
                [dict get $found ripple_off $sample] [dict get $found ripple $sample] \
                [dict get $found rejection $sample] [expr {$sample == $chosen}]]
        }
        lappend blocks [join $lines \n]
        measure::figure ${corner}_sample $chosen
    }

    set channel [open $table w]
    puts $channel [join $blocks \n\n\n]
    close $channel
}

measure::main {
    rejection::table $argv
}
