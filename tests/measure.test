package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $support::root meas measure.tcl]

# reader

test read-1 {columns by name, scale first} -body {
    set data [measure::read [support::write_table good.dat {time a b} {{0 1 2} {1e-6 3 4} {3e-6 5 6}}]]
    list [measure::names $data] [measure::scale $data] [measure::column $data b]
} -result {{time a b} {0.00000000e+00 1.00000000e-06 3.00000000e-06} {2.00000000e+00 4.00000000e+00 6.00000000e+00}}

test read-2 {ngspice layout with trailing blanks and v() names} -body {
    set path [support::write_text spice.dat " time            vdiff           v(out)         \n 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n 1.00000000e-07  6.27690799e-04 -6.27690799e-07 \n"]
    measure::column [measure::read $path] v(out)
} -result {0.00000000e+00 -6.27690799e-07}

test read-3 {missing file} -body {
    measure::read [support::path absent.dat]
} -returnCodes error -match glob -result {*absent.dat: no such file}

test read-4 {empty file} -body {
    measure::read [support::write_text empty.dat "\n  \n"]
} -returnCodes error -match glob -result {*empty.dat: empty file}

test read-5 {header without rows} -body {
    measure::read [support::write_text header.dat " time vout\n"]
} -returnCodes error -match glob -result {*header.dat: header only, no data rows}

test read-6 {non-numeric field} -body {
    measure::read [support::write_text word.dat " time vout\n 0 1\n 1e-6 abc\n 2e-6 3\n"]
} -returnCodes error -match glob -result {*word.dat: line 3: non-numeric field 'abc'}

test read-7 {nan from the simulator} -body {
    measure::read [support::write_text nan.dat " time vout\n 0 1\n 1e-6 -nan\n"]
} -returnCodes error -match glob -result {*nan.dat: line 3: non-numeric field '-nan'}

test read-8 {malformed number made of digits} -body {
    measure::read [support::write_text dots.dat " time vout\n 0 1\n 1e-6 1.2.3\n"]
} -returnCodes error -match glob -result {*dots.dat: line 3: non-numeric field '1.2.3'}

test read-9 {integer with a leading zero} -body {
    measure::read [support::write_text octal.dat " time vout\n 0 1\n 1e-6 010\n"]
} -returnCodes error -match glob -result {*octal.dat: line 3: non-numeric field '010'}

test read-10 {overflowing number} -body {
    measure::read [support::write_text huge.dat " time vout\n 0 1\n 1e-6 1e999\n"]
} -returnCodes error -match glob -result {*huge.dat: line 3: field '1e999' is out of range}

test read-11 {short row} -body {
    measure::read [support::write_text short.dat " time a b\n 0 1 2\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*short.dat: line 3: 2 field(s), header has 3}

test read-12 {long row} -body {
    measure::read [support::write_text long.dat " time a b\n 0 1 2\n 1e-6 3 4 5\n"]
} -returnCodes error -match glob -result {*long.dat: line 3: 4 field(s), header has 3}

test read-13 {blank line inside the data} -body {
    measure::read [support::write_text blank.dat " time a\n 0 1\n\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*blank.dat: line 3: 0 field(s), header has 2}

test read-14 {missing header} -body {
    measure::read [support::write_text bare.dat " 0 1\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*bare.dat: line 1 is not a header of names*}

test read-15 {scale only} -body {
    measure::read [support::write_text lone.dat " time\n 0\n 1e-6\n"]
} -returnCodes error -match glob -result {*lone.dat: header has 1 name(s)*}

test read-16 {scale going back} -body {
    measure::read [support::write_text back.dat " time a\n 0 1\n 2e-6 2\n 1e-6 3\n"]
} -returnCodes error -match glob -result {*back.dat: line 4: scale time goes back*}

test read-17 {repeated scale point is kept} -body {
    llength [measure::scale [measure::read [support::write_text repeat.dat " time a\n 0 1\n 1e-6 2\n 1e-6 3\n"]]]
} -result 3

test column-1 {missing column} -body {
    measure::column [measure::read [support::write_table cols.dat {time a b} {{0 1 2} {1 3 4}}]] vout
} -returnCodes error -match glob -result {*cols.dat: no column 'vout' (has time, a, b)}

test column-2 {column of a complex vector} -body {
    measure::column [measure::read [support::write_table complex.dat {frequency v(out) v(out)} {{1 1 0} {2 1 0}}]] v(out)
} -returnCodes error -match glob -result {*column 'v(out)' appears 2 times*}

# interpolation

set x {0.0 1.0 1.5 4.0 4.0 6.0}
set y {0.0 2.0 3.0 8.0 9.0 13.0}

test locate-1 {segment below a point} -body {
    list [measure::locate $x 0.0] [measure::locate $x 1.2] [measure::locate $x 1.5] [measure::locate $x 5.0] [measure::locate $x 6.0]
} -result {0 1 2 4 4}

test inside-1 {span inside the data} -body {
    measure::inside $x 0.0 6.0
} -result {}

test inside-2 {span past the end} -body {
    measure::inside $x 1.0 6.5 window
} -returnCodes error -result {window [1.0, 6.5] runs outside the data [0.0, 6.0]}

test inside-3 {span before the start} -body {
    measure::inside $x -0.5 1.0
} -returnCodes error -match glob -result {span *runs outside the data*}

test inside-4 {end within the printing precision} -body {
    measure::inside {0.0 1e-3 2e-3} 0.0 2.0000001e-3
} -result {}

test inside-5 {reversed span} -body {
    measure::inside $x 2.0 1.0
} -returnCodes error -match glob -result {span ends at 1.0 before it starts at 2.0}

test interpolate-1 {linear between uneven points} -body {
    list [measure::interpolate $x $y 0.5] [measure::interpolate $x $y 1.25] [measure::interpolate $x $y 3.0] [measure::interpolate $x $y 6.0]
} -result {1.0 2.5 6.0 13.0}

test interpolate-2 {repeated point takes the later value} -body {
    measure::interpolate $x $y 5.0
} -result 11.0

test interpolate-3 {outside the data} -body {
    measure::interpolate $x $y 7.0
} -returnCodes error -match glob -result {point *outside the data*}

test interpolate_log-1 {linear in log x} -body {
    format %.6f [measure::interpolate_log {10.0 1000.0} {0.0 20.0} 100.0]
} -result 10.000000

test interpolate_log-2 {power law read exactly in log-log} -body {
    set f {1e3 7e3 3e4 9e4}
    set v [lmap value $f {expr {2e-6 / sqrt($value)}}]
    format %.9e [measure::interpolate_log $f $v 5e4 1]
} -result [format %.9e [expr {2e-6 / sqrt(5e4)}]]

test interpolate_log-3 {log-log of a zero value} -body {
    measure::interpolate_log {1.0 10.0} {0.0 1.0} 3.0 1
} -returnCodes error -match glob -result {*non-positive value*}

test interpolate_log-4 {non-positive abscissa} -body {
    measure::interpolate_log {1.0 10.0} {1.0 1.0} 0.0
} -returnCodes error -match glob -result {*not positive}

# integrals on uneven steps

test span-1 {ends interpolated, inner points kept} -body {
    measure::span $x $y 0.5 4.5
} -result {{0.5 1.0 1.5 4.0 4.0 4.5} {1.0 2.0 3.0 8.0 9.0 10.0}}

test integral-1 {trapezoids on the actual points} -body {
    measure::integral $x $y 0.0 6.0
} -result [expr {0.5*1*2 + 0.5*0.5*5 + 0.5*2.5*11 + 0 + 0.5*2*22}]

test integral-2 {partial span of a straight line on uneven points} -body {
    set t {0.0 0.1 0.35 0.4 0.9 1.0}
    set v [lmap value $t {expr {3.0 * $value - 1.0}}]
    format %.12f [measure::integral $t $v 0.05 0.95]
} -result [format %.12f [expr {1.5 * (0.95**2 - 0.05**2) - 0.9}]]

test mean-1 {mean over a span} -body {
    format %.12f [measure::mean {0.0 0.2 1.0 3.0} {1.0 1.0 5.0 5.0} 0.0 3.0]
} -result [format %.12f [expr {(0.2 + 0.8 * 3.0 + 2.0 * 5.0) / 3.0}]]

test mean-2 {mean over nothing} -body {
    measure::mean $x $y 1.0 1.0
} -returnCodes error -match glob -result {mean over an empty span*}

test fourier-1 {triangle fundamental exactly on coarse uneven points} -body {
    # a triangle of peak 1 has a fundamental of 8 / pi^2
    set period 1e-3
    set t {}
    set v {}
    for {set k 0} {$k < 3} {incr k} {
        foreach phase {0 0.07 0.25 0.31 0.5 0.52 0.75 0.9} {
            lappend t [expr {($k + $phase) * $period}]
            lappend v [support::wave $phase]
        }
    }
    lappend t [expr {3 * $period}]
    lappend v 0.0
    format %.9f [measure::fourier $t $v 0.0 [expr {3 * $period}] 1e3]
} -result [format %.9f [expr {8.0 / acos(-1)**2}]]

test fourier-2 {sine amplitude with dc and another tone} -body {
    set t {}
    set v {}
    set step 1e-6
    set now 0.0
    for {set k 0} {$now < 4e-3} {incr k} {
        lappend t $now
        lappend v [expr {0.3 + 0.1 * sin(2 * acos(-1) * 1e3 * $now + 0.4) + 0.05 * cos(2 * acos(-1) * 3e3 * $now)}]
        set now [expr {$now + $step * (1.0 + 0.6 * sin($k * 0.7))}]
    }
    lappend t $now
    lappend v 0.3
    format %.5f [measure::fourier $t $v 1e-3 3e-3 1e3]
} -result 0.10000

test fourier-3 {zero frequency} -body {
    measure::fourier $x $y 0.0 1.0 0.0
} -returnCodes error -match glob -result {*not positive}

test whole-1 {whole number} -body {
    measure::whole [expr {2e-3 / 40e-6}] frames
} -result 50

test whole-2 {fraction} -body {
    measure::whole 49.5 frames
} -returnCodes error -result {frames is 49.5, not a whole number}

test whole-3 {zero} -body {
    measure::whole 0.0 frames
} -returnCodes error -result {frames is 0.0, not a whole number}

test synchronous-1 {frame average removes a tone of whole cycles} -body {
    set frame 40e-6
    set t [support::grid 2e-3 $frame]
    set v [lmap now $t {expr {0.5 * [support::ripple [expr {$now / $frame}]] + 0.1 * sin(2 * acos(-1) * 1e3 * $now)}}]
    set pairs [measure::frame_average $t $v 0.0 2e-3 $frame]
    set average [measure::synchronous $t $v 0.0 2e-3 $frame]
    list [lindex $pairs 0] [format %.9g [lindex $pairs end-1]] [llength $average] \
        [format %.6f [measure::peak_to_peak $average]]
} -result {0.0 4e-05 132 0.500000}

test frame_average-1 {a step written as two points at one time is kept on both sides} -body {
    set t {0.0 0.25 0.5 0.5 1.0 1.25 1.5 1.5 2.0}
    set v {0.0 0.0 0.0 1.0 1.0 1.0 1.0 3.0 3.0}
    measure::frame_average $t $v 0.0 2.0 1.0
} -result {0.0 0.5 0.25 0.5 0.5 0.5 0.5 2.0 1.0 2.0}

# a 30 ns triangle of height 1 in every frame of a record whose points lie every 100 ns
# and at the corners of the triangle, as a simulator sets them. the frame average must
# keep its height within 2 % wherever the triangle sits in the frame, across a frame
# boundary too, and wherever the window starts.
proc glitch_record {at frames} {
    set frame 40e-6
    set width 30e-9
    set times {}
    for {set k 0} {$k <= $frames * 400} {incr k} {
        lappend times [expr {$k * 100e-9}]
    }
    set end [lindex $times end]
    for {set k -1} {$k < $frames} {incr k} {
        foreach edge {0.0 0.5 1.0} {
            set t [expr {$k * $frame + $at + $edge * $width}]
            if {$t >= 0.0 && $t <= $end} {
                lappend times $t
            }
        }
    }
    set times [lsort -real -unique $times]
    set values {}
    foreach t $times {
        set into [expr {fmod($t - $at + 2 * $frame, $frame)}]
        set height [expr {$into < $width ? 1.0 - abs($into - 0.5 * $width) / (0.5 * $width) : 0.0}]
        lappend values [expr {0.5 + max(0.0, $height)}]
    }
    return [list $times $values]
}

test synchronous-4 {a glitch narrower than 100 ns keeps its height at any phase} -body {
    set misses {}
    foreach at {0.37e-6 12.3456e-6 20.0504e-6 39.9871e-6} {
        lassign [glitch_record $at 11] t v
        foreach from {0.0 13.7e-9 17.04321e-6} {
            set height [measure::peak_to_peak [measure::synchronous $t $v $from 400e-6 40e-6]]
            if {abs($height - 1.0) > 0.02} {
                lappend misses [format "%g at %g from %g" $height $at $from]
            }
        }
    }
    set misses
} -result {}

test synchronous-2 {window not a whole number of frames} -body {
    measure::synchronous {0.0 1.0} {0.0 0.0} 0.0 0.5 0.3
} -returnCodes error -match glob -result {window / frame is *, not a whole number}

test synchronous-3 {window past the data} -body {
    measure::synchronous {0.0 1.0} {0.0 0.0} 0.5 1.0 0.25
} -returnCodes error -match glob -result {window *outside the data*}

test peak_to_peak-1 {signed values} -body {
    measure::peak_to_peak {0.2 -0.7 1.1 0.0}
} -result 1.8

test peak_to_peak-2 {no values} -body {
    measure::peak_to_peak {}
} -returnCodes error -result {peak to peak of no values}

test frame_means-1 {whole frames only} -body {
    set t {0.0 0.5 1.0 2.0 3.5}
    set v {0.0 1.0 2.0 2.0 5.0}
    measure::frame_means $t $v 0.0 1.0
} -result {1.0 2.0 3.0}

test frame_means-2 {frames from a later start} -body {
    measure::frame_means {0.0 1.0 2.0 3.0} {0.0 0.0 2.0 2.0} 1.0 1.0
} -result {1.0 2.0}

test unwrap-1 {wraps in both directions} -body {
    measure::unwrap {-170.0 175.0 150.0 -178.0 170.0}
} -result {-170.0 -185.0 -210.0 -178.0 -190.0}

test unwrap-2 {smooth trace left alone} -body {
    measure::unwrap {10.0 -20.0 -90.0}
} -result {10.0 -20.0 -90.0}

test falling_crossing-1 {log interpolation} -body {
    lassign [measure::falling_crossing {1.0 10.0 100.0 1000.0} {20.0 10.0 -10.0 -20.0} 0.0] at fraction index
    list [format %.6f $at] $fraction $index
} -result {31.622777 0.5 1}

test falling_crossing-2 {first fall counts} -body {
    lindex [measure::falling_crossing {1.0 10.0 100.0 1000.0} {-5.0 10.0 -10.0 -20.0} 0.0] 2
} -result 1

test falling_crossing-3 {never falls} -body {
    measure::falling_crossing {1.0 10.0} {20.0 10.0} 0.0
} -returnCodes error -result {no fall through 0.0}

test crossings-1 {rises and falls, linear between points} -body {
    set x {0.0 1.0 2.0 4.0 5.0 6.0}
    set y {0.0 2.0 2.0 -2.0 1.0 3.0}
    list [measure::crossings $x $y 1.0 rise] [measure::crossings $x $y 1.0 fall]
} -result {{0.5 5.0} 2.5}

test crossings-2 {a point on the level counts once} -body {
    measure::crossings {0.0 1.0 2.0 3.0} {0.0 1.0 2.0 1.0} 1.0 rise
} -result 1.0

test crossings-3 {no pass} -body {
    measure::crossings {0.0 1.0} {2.0 3.0} 1.0 fall
} -result {}

test crossings-4 {unknown direction} -body {
    measure::crossings {0.0 1.0} {0.0 2.0} 1.0 up
} -returnCodes error -result {crossing direction 'up', expected rise or fall}

test crossings-5 {values and scale of different lengths} -body {
    measure::crossings {0.0 1.0 2.0} {0.0 2.0} 1.0 rise
} -returnCodes error -result {crossings of 2 values on a scale of 3}

# options

set spec {
    data  {files {}}
    on    {number {}}
    frame {positive 40e-6}
    top   {count none}
}

test options-1 {defaults and repeats} -body {
    measure::options {--data a.dat --on -1e-3 --data b.dat} $spec
} -result {data {a.dat b.dat} frame 40e-6 top none on -1e-3}

test options-2 {required option} -body {
    measure::options {--data a.dat} $spec
} -returnCodes error -result {--on is required}

test options-3 {required repeatable option} -body {
    measure::options {--on 0} $spec
} -returnCodes error -result {--data is required}

test options-4 {unknown option} -body {
    measure::options {--data a --on 0 --nokit 1} $spec
} -returnCodes error -match glob -result {unknown option --nokit*}

test options-5 {not a number} -body {
    measure::options {--data a --on 2m} $spec
} -returnCodes error -result {--on: '2m' is not a number}

test options-6 {not positive} -body {
    measure::options {--data a --on 0 --frame 0} $spec
} -returnCodes error -result {--frame: 0 is not positive}

test options-7 {count} -body {
    measure::options {--data a --on 0 --top 2.5} $spec
} -returnCodes error -result {--top: 2.5 is not a whole count}

test options-8 {value missing} -body {
    measure::options {--data a --on} $spec
} -returnCodes error -result {--on needs a value}

test options-9 {given twice} -body {
    measure::options {--data a --on 0 --on 1} $spec
} -returnCodes error -result {--on given twice}

test options-10 {stray argument} -body {
    measure::options {a.dat} $spec
} -returnCodes error -result {unexpected argument 'a.dat'}

test locate_file-1 {relative path found in the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $support::scratch
    support::write_text run.dat " time a\n 0 1\n"
} -body {
    measure::locate_file run.dat
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result [file join $support::scratch run.dat]

test locate_file-2 {missing everywhere stays as given} -body {
    measure::locate_file absent-[pid].dat
} -result absent-[pid].dat

# figures

test figure-1 {figures held as printed} -setup {
    set measure::figures {}
} -body {
    measure::figure offset_uv 7.5
    measure::figure noise_nv 1.234567891e-3
    measure::line "contrib m1 2.5"
    set measure::figures
} -result {offset_uv 7.5 noise_nv 0.001234568 {} {contrib m1 2.5}}

test figure-2 {infinite value} -body {
    measure::figure gain_db Inf
} -returnCodes error -result {gain_db is Inf, not a finite number}

test figure-3 {text value} -body {
    measure::figure gain_db abc
} -returnCodes error -result {gain_db is abc, not a finite number}

test figure-4 {bad name} -body {
    measure::figure "gain db" 1.0
} -returnCodes error -result {bad figure name 'gain db'}

test finite-1 {finite numbers only} -body {
    list [measure::finite 1.5] [measure::finite -Inf] [measure::finite NaN] [measure::finite x]
} -result {1 0 0 0}

# frame starts: integrate low for 1 us at the start of every 10 us frame, edges 1 ns long

proc integrate_wave {frames {missing {}}} {
    set x {0.0}
    set y {1.8}
    for {set k 0} {$k < $frames} {incr k} {
        set start [expr {10e-6 * $k}]
        set low [expr {$k in $missing ? 1.8 : 0.0}]
        lappend x [expr {$start + 1e-9}] [expr {$start + 1e-6}] [expr {$start + 1.001e-6}]
        lappend y $low $low 1.8
    }
    lappend x [expr {10e-6 * $frames}]
    lappend y 1.8
    return [list $x $y]
}

test frame_starts-1 {starts one gap before each rising edge, inside the span only} -body {
    lassign [integrate_wave 8] x y
    lmap start [measure::frame_starts $x $y 1e-6 10e-6 15e-6 55e-6 "the span"] {format %.4g [expr {1e6 * $start}]}
} -result {20 30 40 50}

test frame_starts-2 {a longer gap moves every start earlier} -body {
    lassign [integrate_wave 8] x y
    lmap start [measure::frame_starts $x $y 2e-6 10e-6 15e-6 55e-6 "the span"] {format %.4g [expr {1e6 * $start}]}
} -result {19 29 39 49}

test frame_starts-3 {missing gap inside the span} -body {
    lassign [integrate_wave 8 {3}] x y
    measure::frame_starts $x $y 1e-6 10e-6 15e-6 55e-6 "the span"
} -returnCodes error -match glob -result {frame starts 2.0000*e-5 and 4.0000*e-5 are not one frame apart}

test frame_starts-4 {no edge at all} -body {
    lassign [integrate_wave 8 {0 1 2 3 4 5 6 7}] x y
    measure::frame_starts $x $y 1e-6 10e-6 15e-6 55e-6 "the span"
} -returnCodes error -result {integrate never rises in the span}

test frame_starts-5 {gaps stop well before the end of the span} -body {
    lassign [integrate_wave 8 {5 6 7}] x y
    measure::frame_starts $x $y 1e-6 10e-6 15e-6 75e-6 "the span"
} -returnCodes error -match glob -result {last frame start 4.0000*e-5 lies more than a frame before the span ends at 75e-6}

test frame_starts-6 {gaps start well after the beginning of the span} -body {
    lassign [integrate_wave 8 {1 2 3}] x y
    measure::frame_starts $x $y 1e-6 10e-6 5e-6 75e-6 "the span"
} -returnCodes error -match glob -result {first frame start 4.0000*e-5 lies more than a frame after the span begins at 5e-6}

# main, through a throwaway script

test main-1 {figures printed after success} -body {
    set script [support::write_text ok.tcl "source [list [file join $support::root meas measure.tcl]]\nmeasure::main {measure::figure a_b 2.0\nmeasure::line {contrib m1 3}}\n"]
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    list $code $output
} -result [list 0 "a_b = 2\ncontrib m1 3"]

test main-2 {nothing printed on failure} -body {
    set script [support::write_text bad.tcl "source [list [file join $support::root meas measure.tcl]]\nmeasure::main {measure::figure a_b 2.0\nerror {nokit not found}}\n"]
    set code [catch {exec [info nameofexecutable] $script 2> [support::path main.err]} output]
    set channel [open [support::path main.err]]
    set stderr [read -nonewline $channel]
    close $channel
    list $code $output $stderr
} -result {1 {child process exited abnormally} {bad.tcl: error: nokit not found}}

support::cleanup
cleanupTests
