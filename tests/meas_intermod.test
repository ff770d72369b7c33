package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# tone_38k holds a tone of 0.1 (0 dB), 0.01 at 12 kHz (-20 dB), 0.02 at 13 kHz
# (-13.98 dB), frame ripple at 25 and 50 kHz and a DC level. tone_62k holds a tone of
# 0.05 (-6.02 dB), 0.03 at 12 kHz (-10.46 dB), 0.005 at 13 kHz (-26.02 dB) and 25 kHz
# ripple. both are sampled every 1 us over 1 ms, and linear interpolation between the
# samples takes 0.04 dB off the tone at 38 kHz and 0.11 dB at 62 kHz.
proc case {name} {
    return [file join $support::root tests cases intermod $name.dat]
}

proc measure {args} {
    return [support::run intermod.tcl --from 0 --window 1e-3 \
        --table [support::path table.txt] {*}$args]
}

proc read_table {} {
    set channel [open [support::path table.txt] r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

test intermod-1 {alias above the baseband, tone below f_ch} -body {
    support::check [support::figures [measure --record 38000:[case tone_38k]]] {
        records {1 0} input_hz {38000 0} baseband_hz {12000 0} alias_hz {13000 0}
        baseband_db {-20.0 0.05} alias_db {-13.979 0.05}
        spur_hz {13000 0} spur_db {-13.979 0.05} tone_db {0.0 0.06}
    }
} -result {}

test intermod-2 {baseband above the alias, tone above f_ch} -body {
    support::check [support::figures [measure --record 62000:[case tone_62k]]] {
        baseband_hz {12000 0} alias_hz {13000 0}
        baseband_db {-10.458 0.05} alias_db {-26.021 0.05}
        spur_hz {12000 0} spur_db {-10.458 0.05} tone_db {-6.021 0.15}
    }
} -result {}

test intermod-3 {largest spur of two records, table sorted by input} -body {
    set figures [support::figures [measure --record 62000:[case tone_62k] \
        --record 38000:[case tone_38k]]]
    list [dict get $figures records] [dict get $figures input_hz] \
        [dict get $figures spur_hz] [lmap line [lrange [read_table] 1 end] {lindex $line 0}]
} -result {2 62000 12000 {38000.0 62000.0}}

test intermod-4 {table columns} -body {
    measure --record 38000:[case tone_38k]
    set lines [read_table]
    list [lindex $lines 0] [llength $lines] [llength [lindex $lines 1]]
} -result {{# input_hz baseband_hz baseband_db alias_hz alias_db spur_hz spur_db tone_db} 2 8}

test intermod-5 {window of no whole number of periods} -body {
    support::failure [support::run intermod.tcl --from 0 --window 0.9e-3 \
        --table [support::path table.txt] --record 38000:[case tone_38k]] \
        "*not a whole number*"
} -result ok

test intermod-6 {window past the end of the record} -body {
    support::failure [support::run intermod.tcl --from 0.5e-3 --window 1e-3 \
        --table [support::path table.txt] --record 38000:[case tone_38k]] \
        "*window*runs outside the data*"
} -result ok

test intermod-7 {tone on f_ch + f_sh/2, where baseband and alias coincide} -body {
    support::failure [measure --record 62500:[case tone_62k]] "*baseband and alias coincide*"
} -result ok

test intermod-8 {tone farther than f_sh from f_ch} -body {
    support::failure [measure --record 80000:[case tone_62k]] "*outside*"
} -result ok

test intermod-9 {record without a frequency} -body {
    support::failure [measure --record [case tone_62k]] "*not FREQUENCY:PATH*"
} -result ok

test intermod-10 {record without vout} -body {
    support::failure [measure --record 38000:[case no_vout]] "*no column 'vout'*"
} -result ok

test intermod-11 {non-numeric field} -body {
    support::failure [measure --record 38000:[case garbled]] "*line 4: non-numeric field 'x3'*"
} -result ok

test intermod-12 {missing record} -body {
    support::failure [measure --record 38000:[case absent]] "*absent.dat: no such file*"
} -result ok

test intermod-13 {two records at one frequency} -body {
    support::failure [measure --record 38000:[case tone_38k] --record 38000:[case tone_62k]] \
        "*same input frequency*"
} -result ok

test intermod-14 {no record} -body {
    support::failure [measure] "*--record is required*"
} -result ok

test intermod-15 {table that cannot be written} -body {
    support::failure [support::run intermod.tcl --from 0 --window 1e-3 \
        --table [support::path absent/table.txt] --record 38000:[case tone_38k]] \
        "*couldn't open*"
} -result ok

support::cleanup
cleanupTests
