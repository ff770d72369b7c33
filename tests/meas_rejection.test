package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# the cases are spec/values.csv files of three corners with six samples each. the sample
# with the largest ripple_off is sample 3 at tt and 4 at ss_cold and ff_hot, unless the
# name of the case moves it.
proc case {name} {
    return [file join $support::root tests cases rejection $name.csv]
}

proc chosen {tt ss_cold ff_hot} {
    set figures {}
    foreach corner {tt ss_cold ff_hot} {
        lassign [set $corner] sample ripple rejection
        dict set figures ${corner}_sample $sample
        dict set figures ${corner}_ripple_off_uvpp $ripple
        dict set figures ${corner}_rejection_db $rejection
    }
    return $figures
}

set middle [chosen {3 322.9812 41.31177} {4 480.6625 49.13877} {4 250.3369 42.61972}]

test rejection-1 {largest sample in the middle} -body {
    support::figures [support::run rejection.tcl --values [case largest_middle]]
} -result $middle

test rejection-2 {largest sample first} -body {
    support::figures [support::run rejection.tcl --values [case largest_first]]
} -result [chosen {1 322.9812 41.31177} {1 480.6625 49.13877} {1 250.3369 42.61972}]

test rejection-3 {largest sample last} -body {
    support::figures [support::run rejection.tcl --values [case largest_last]]
} -result [chosen {6 322.9812 41.31177} {6 480.6625 49.13877} {6 250.3369 42.61972}]

test rejection-4 {a smaller sample that misses does not count} -body {
    support::figures [support::run rejection.tcl --values [case small_fails]]
} -result $middle

test rejection-5 {the largest sample misses} -body {
    lassign [support::run rejection.tcl --values [case largest_fails]] exit output stderr
    list $exit [lindex [split $output \n] 2] $stderr
} -result {1 {tt_rejection_db = 28.80166} {rejection.tcl: tt sample 3 gives 28.80166 dB with 322.9812 uV off, below 40 dB}}

test rejection-6 {every corner is printed when one misses} -body {
    lassign [support::run rejection.tcl --values [case largest_fails]] exit output stderr
    llength [split $output \n]
} -result 9

test rejection-7 {a tie on the largest ripple gives the lower rejection} -body {
    dict get [support::figures [support::run rejection.tcl --values [case tie]]] ff_hot_rejection_db
} -result 40.5118

test rejection-8 {higher bar} -body {
    lassign [support::run rejection.tcl --values [case largest_middle] --min 45] exit output stderr
    list $exit [string match {*tt sample 3 gives 41.31177 dB*ff_hot sample 4 gives 42.61972 dB*} $stderr]
} -result {1 1}

test rejection-9 {missing sample} -body {
    support::failure [support::run rejection.tcl --values [case missing_sample]] {*ss_cold: 5 sample(s) of ripple_off, 6 are needed*}
} -result ok

test rejection-10 {rejection missing for one sample} -body {
    support::failure [support::run rejection.tcl --values [case missing_rejection]] {*ff_hot: 5 sample(s) of rejection, 6 are needed*}
} -result ok

test rejection-11 {missing corner} -body {
    support::failure [support::run rejection.tcl --values [case missing_corner]] {*ff_hot: 0 sample(s) of ripple_off, 6 are needed*}
} -result ok

test rejection-12 {garbled value} -body {
    support::failure [support::run rejection.tcl --values [case garbled]] {*ripple_off at tt sample 2 is '3.23e+0z2', not a number*}
} -result ok

test rejection-13 {fewer samples asked for} -body {
    dict get [support::figures [support::run rejection.tcl --values [case missing_sample] --samples 5]] ss_cold_sample
} -result 4

test rejection-14 {missing file} -body {
    support::failure [support::run rejection.tcl --values [support::path absent.csv]] {*absent.csv: no such file*}
} -result ok

test rejection-15 {row of loop-off ripple not recorded} -body {
    set path [support::write_text norow.csv "row,where,value,unit,netlist\nrejection,tt sample 1,41.0,dB,schematic\n"]
    support::failure [support::run rejection.tcl --values $path] {*no row 'ripple_off'*}
} -result ok

test rejection-16 {no value column} -body {
    set path [support::write_text nocolumn.csv "row,where,unit,netlist\nrejection,tt sample 1,dB,schematic\n"]
    support::failure [support::run rejection.tcl --values $path] {*no column 'value'*}
} -result ok

test rejection-17 {empty file} -body {
    support::failure [support::run rejection.tcl --values [support::write_text empty.csv ""]] {*no values*}
} -result ok

test rejection-18 {wrong unit} -body {
    set path [support::write_text unit.csv "row,where,value,unit,netlist\nripple_off,tt sample 1,41.0,mV,schematic\n"]
    support::failure [support::run rejection.tcl --values $path] {*ripple_off at tt sample 1 is in 'mV', not uV*}
} -result ok

test rejection-19 {samples of the two rows differ} -body {
    set path [support::write_text apart.csv "row,where,value,unit,netlist\nripple_off,tt sample 1,120.0,uV,schematic\nrejection,tt sample 2,41.0,dB,schematic\n"]
    support::failure [support::run rejection.tcl --values $path --corners tt --samples 1] {*tt sample 1: ripple_off is given but not rejection*}
} -result ok

test rejection-20 {a miss exits 1, a file that can't be read exits 2} -body {
    list [lindex [support::run rejection.tcl --values [case largest_fails]] 0] \
        [lindex [support::run rejection.tcl --values [support::path absent.csv]] 0]
} -result {1 2}

support::cleanup
cleanupTests
