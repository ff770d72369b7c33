package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# density * (50 kHz / f)^slope on uneven points that miss 50 kHz
proc noise_data {name density slope} {
    set rows {}
    set f 10.0
    set k 0
    while {$f < 1e7} {
        lappend rows [list $f [expr {$density * (5e4 / $f)**$slope}]]
        set f [expr {$f * 10**((1.0 + 0.5 * sin($k)) / 10.0)}]
        incr k
    }
    return [support::write_table $name {frequency inoise} $rows]
}

set low [noise_data low.dat 20e-9 0.5]
set high [noise_data high.dat 35e-9 1.0]

# single-point noise plots as ngspice prints them, output-referred, gain 10
set low_contrib [support::write_text low_contrib.txt "frequency = 5.000000e+04
inoise_spectrum = 2.000000e-08
onoise_spectrum = 2.000000e-07
onoise.m.x1.m1 = 1.000000e-07
onoise.m.x1.m1.id = 9.000000e-08
onoise.m.x1.m1.1overf = 4.000000e-08
onoise.m.x1.m2 = 2.500000e-07
onoise_r1 = 3.000000e-08
onoise_r1_thermal = 3.000000e-08
onoise_r1_1overf = 0.000000e+00
"]
set high_contrib [support::write_text high_contrib.txt "frequency = 5.000000e+04
inoise_spectrum = 3.500000e-08
onoise_spectrum = 7.000000e-07
onoise.m.x1.m1 = 2.400000e-06
onoise.m.x1.m1.id = 2.300000e-06
onoise.m.x1.m2 = 4.000000e-08
onoise_r1 = 2.000000e-07
onoise_r1_thermal = 2.000000e-07
onoise_r2 = 1.200000e-06
"]

test noise-1 {power law read at 50 kHz} -body {
    support::check [support::figures [support::run noise.tcl --data $low]] {
        noise_nv    {20.0 1e-4}
        noise_nv_s1 {20.0 1e-4}
    }
} -result {}

test noise-2 {worst of two, worst last} -body {
    support::check [support::figures [support::run noise.tcl --data $low --data $high]] {
        noise_nv    {35.0 1e-4}
        noise_nv_s1 {20.0 1e-4}
        noise_nv_s2 {35.0 1e-4}
    }
} -result {}

test noise-3 {worst of two, worst first} -body {
    support::check [support::figures [support::run noise.tcl --data $high --data $low]] {
        noise_nv    {35.0 1e-4}
        noise_nv_s1 {35.0 1e-4}
        noise_nv_s2 {20.0 1e-4}
    }
} -result {}

test noise-4 {other frequency} -body {
    support::check [support::figures [support::run noise.tcl --data $low --data $high --at 5e3]] {
        noise_nv    {350.0 0.01}
        noise_nv_s1 {63.2456 0.001}
    }
} -result {}

test noise-5 {largest contributors of the worst state, worst last} -body {
    lassign [support::run noise.tcl --data $low --data $high --top 2 --contrib $low_contrib --contrib $high_contrib] exit output
    list $exit [lrange [split $output \n] 3 end]
} -result {0 {{contrib m.x1.m1 120} {contrib r2 60}}}

test noise-6 {largest contributors of the worst state, worst first} -body {
    lassign [support::run noise.tcl --data $high --data $low --top 3 --contrib $high_contrib --contrib $low_contrib] exit output
    list $exit [lrange [split $output \n] 3 end]
} -result {0 {{contrib m.x1.m1 120} {contrib r2 60} {contrib r1 10}}}

test noise-7 {parts of a generator are not listed} -body {
    lassign [support::run noise.tcl --data $high --data $low --top 9 --contrib $low_contrib --contrib $high_contrib] exit output
    list $exit [lrange [split $output \n] 3 end]
} -result {0 {{contrib m.x1.m2 25} {contrib m.x1.m1 10} {contrib r1 3}}}

test noise-8 {contributor lines are not figures} -body {
    lsort [dict keys [support::figures [support::run noise.tcl --data $low --data $high --top 4 --contrib $low_contrib --contrib $high_contrib]]]
} -result {noise_nv noise_nv_s1 noise_nv_s2}

test noise-9 {garbled contribution line} -body {
    set path [support::write_text garbled.txt "inoise_spectrum = 1e-8\nonoise_spectrum = x\n"]
    support::failure [support::run noise.tcl --data $low --top 2 --contrib $path] {*garbled.txt: line 2 is not 'name = value'*}
} -result ok

test noise-10 {one contribution file for two states} -body {
    support::failure [support::run noise.tcl --data $low --data $high --top 2 --contrib $low_contrib] {*1 --contrib file(s) for 2 --data file(s)*}
} -result ok

test noise-11 {contributions without the output total} -body {
    set path [support::write_text nototal.txt "inoise_spectrum = 1e-8\nonoise.m.x1.m1 = 1e-7\n"]
    support::failure [support::run noise.tcl --data $low --top 1 --contrib $path] {*nototal.txt: no onoise_spectrum*}
} -result ok

test noise-12 {negative contribution} -body {
    set path [support::write_text negative.txt "inoise_spectrum = 1e-8\nonoise_spectrum = 1e-7\nonoise.m.x1.m2 = -4e-9\n"]
    support::failure [support::run noise.tcl --data $low --top 1 --contrib $path] {*contribution m.x1.m2 is negative*}
} -result ok

test noise-13 {frequency outside the data} -body {
    support::failure [support::run noise.tcl --data $low --at 5e7] {*low.dat: point*outside the data*}
} -result ok

test noise-14 {zero density} -body {
    set path [support::write_table zero.dat {frequency inoise} {{1e4 0} {1e5 1e-8}}]
    support::failure [support::run noise.tcl --data $path] {*zero.dat: log interpolation over a non-positive value*}
} -result ok

test noise-15 {missing inoise column} -body {
    set path [support::write_table onoise.dat {frequency onoise} {{1e4 1e-8} {1e5 1e-8}}]
    support::failure [support::run noise.tcl --data $low --data $path] {*onoise.dat: no column 'inoise'*}
} -result ok

test noise-16 {missing file} -body {
    support::failure [support::run noise.tcl --data $low --data [support::path absent.dat]] {*absent.dat: no such file*}
} -result ok

test noise-17 {row of the wrong length} -body {
    set path [support::write_text ragged.dat " frequency inoise\n 1e4 1e-8\n 1e5\n"]
    support::failure [support::run noise.tcl --data $path] {*line 3: 1 field(s), header has 2*}
} -result ok

test noise-18 {top without contributions} -body {
    support::failure [support::run noise.tcl --data $low --top 2] {*--top and --contrib go together*}
} -result ok

support::cleanup
cleanupTests
