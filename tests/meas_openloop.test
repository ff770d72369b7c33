package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] support.tcl]

# loop gain a0 / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3))
proc loop_gain {f a0 poles} {
    set magnitude $a0
    set phase 0.0
    foreach p $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $f / $p)}]
        set phase [expr {$phase - atan($f / $p)}]
    }
    return [list $magnitude [expr {$phase * 180.0 / acos(-1)}]]
}

# exact ugf and margin
proc exact {a0 poles} {
    set low 0.0
    set high 9.0
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [loop_gain [expr {10**$middle}] $a0 $poles] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ugf [expr {10**$low}]
    return [list [expr {$ugf / 1e3}] [expr {180.0 + [lindex [loop_gain $ugf $a0 $poles] 1]}]]
}

# phase wrapped into (cut - 360, cut], uneven steps near 40 a decade
proc openloop_data {name a0 poles a1 {cut 180.0} {stop 1e8}} {
    set rows {}
    set f 1e-3
    set k 0
    while {$f <= $stop} {
        lassign [loop_gain $f $a0 $poles] magnitude phase
        set wrapped [expr {$phase - 360.0 * ceil(($phase - $cut) / 360.0)}]
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $wrapped \
            [expr {$a1 - 3.0 * log10(1.0 + $f / 1e3)}]]
        set f [expr {$f * 10**((1.0 + 0.4 * sin($k)) / 40.0)}]
        incr k
    }
    return [support::write_table $name {frequency gain_db phase_deg a1_db} $rows]
}

set fast_poles {2.0 600e3 5e6}
set slow_poles {1.0 300e3 5e6}
set fast [openloop_data fast.dat 1e5 $fast_poles 46.0]
set slow [openloop_data slow.dat [expr {10**(105 / 20.0)}] $slow_poles 43.0 660.0]
lassign [exact 1e5 $fast_poles] fast_ugf fast_pm
lassign [exact [expr {10**(105 / 20.0)}] $slow_poles] slow_ugf slow_pm

# fast has the lower gain and a1, slow the lower ugf and margin
set fast_expected [list dc_gain_db {100.0 0.001} ugf_khz [list $fast_ugf 0.05] pm_deg [list $fast_pm 0.02] a1_db {46.0 0.001}]
set slow_expected [list dc_gain_db {105.0 0.001} ugf_khz [list $slow_ugf 0.05] pm_deg [list $slow_pm 0.02] a1_db {43.0 0.001}]
set worst [list dc_gain_db {100.0 0.001} ugf_khz [list $slow_ugf 0.05] pm_deg [list $slow_pm 0.02] a1_db {43.0 0.001}]

proc suffixed {expected suffix} {
    set result {}
    dict for {name entry} $expected {
        dict set result ${name}_$suffix $entry
    }
    return $result
}

test openloop-1 {the two loops differ enough to tell apart} -body {
    list [expr {$fast_ugf > 1.15 * $slow_ugf}] [expr {$fast_pm > $slow_pm + 5.0}] [expr {$slow_pm > 20.0}]
} -result {1 1 1}

test openloop-2 {one state} -body {
    set figures [support::figures [support::run openloop.tcl --data $fast]]
    list [lsort [dict keys $figures]] [support::check $figures $fast_expected] [support::check $figures [suffixed $fast_expected s1]]
} -result {{a1_db a1_db_s1 dc_gain_db dc_gain_db_s1 pm_deg pm_deg_s1 ugf_khz ugf_khz_s1} {} {}}

test openloop-3 {phase a turn away from 0 at DC and wrapped at -60 deg} -body {
    support::check [support::figures [support::run openloop.tcl --data $slow]] $slow_expected
} -result {}

test openloop-4 {worst of two, fast state first} -body {
    set figures [support::figures [support::run openloop.tcl --data $fast --data $slow]]
    list [support::check $figures $worst] [support::check $figures [suffixed $fast_expected s1]] \
        [support::check $figures [suffixed $slow_expected s2]]
} -result {{} {} {}}

test openloop-5 {worst of two, slow state first} -body {
    set figures [support::figures [support::run openloop.tcl --data $slow --data $fast]]
    list [support::check $figures $worst] [support::check $figures [suffixed $slow_expected s1]] \
        [support::check $figures [suffixed $fast_expected s2]]
} -result {{} {} {}}

test openloop-6 {no 0 dB crossing in the data} -body {
    set path [openloop_data narrow.dat 1e5 $fast_poles 46.0 180.0 1e4]
    support::failure [support::run openloop.tcl --data $fast --data $path] {*narrow.dat: gain_db never falls through 0 dB*}
} -result ok

test openloop-7 {phase near 180 deg at DC} -body {
    set path [support::write_table inverted.dat {frequency gain_db phase_deg a1_db} {
        {1 40 180 40} {10 20 135 40} {100 -10 100 40}
    }]
    support::failure [support::run openloop.tcl --data $path] {*inverted.dat: phase at the lowest frequency is 180*}
} -result ok

test openloop-8 {missing a1 column} -body {
    set path [support::write_table noa1.dat {frequency gain_db phase_deg} {{1 40 0} {10 -20 -90}}]
    support::failure [support::run openloop.tcl --data $fast --data $path] {*noa1.dat: no column 'a1_db'*}
} -result ok

test openloop-9 {missing file among several} -body {
    support::failure [support::run openloop.tcl --data $fast --data [support::path absent.dat]] {*absent.dat: no such file*}
} -result ok

test openloop-10 {no data} -body {
    support::failure [support::run openloop.tcl] {*--data is required*}
} -result ok

test openloop-11 {garbled phase} -body {
    set path [support::write_text garbled.dat " frequency gain_db phase_deg a1_db\n 1 40 0 40\n 10 20 -4O 40\n"]
    support::failure [support::run openloop.tcl --data $path] {*line 3: non-numeric field '-4O'*}
} -result ok

test openloop-12 {zero frequency} -body {
    set path [support::write_table zero.dat {frequency gain_db phase_deg a1_db} {{0 40 0 40} {10 -20 -90 40}}]
    support::failure [support::run openloop.tcl --data $path] {*lowest frequency 0* not positive*}
} -result ok

# headroom files as the deck prints them
proc headroom_file {name figures} {
    set text ""
    foreach {figure value} $figures {
        append text [format "%s = %e\n" $figure $value]
    }
    return [support::write_text $name $text]
}

set low_end {gm1_tail_vsd 0.31 gm1_pair_vsd 0.05 gm1_cascode_vsd 0.19 gm2_mirror_vsd 0.42
    out_sink_vds 0.02 nodes_a_mv 463.0 vcm_mv 441.0}
set high_end {gm1_tail_vsd 0.17 gm1_pair_vsd 0.22 gm1_cascode_vsd 0.21 gm2_mirror_vsd 0.42
    out_sink_vds 0.7 nodes_a_mv 430.0 vcm_mv 441.0}

test openloop-13 {headroom at both ends, figures suffixed by the file name} -body {
    set zero [headroom_file headroom_vicm0.txt $low_end]
    set top [headroom_file headroom_vicm200.txt $high_end]
    set figures [support::figures [support::run openloop.tcl --data $fast --headroom $zero --headroom $top]]
    list [support::check $figures $fast_expected] \
        [support::check $figures {gm1_tail_vsd_vicm0 {0.31 1e-6} gm1_pair_vsd_vicm0 {0.05 1e-6}
            vcm_mv_vicm200 {441.0 1e-6} gm1_tail_vsd_vicm200 {0.17 1e-6}}] \
        [support::check $figures {headroom_min_v_vicm0 {0.19 1e-6} nodes_a_error_mv_vicm0 {22.0 1e-6}
            headroom_min_v_vicm200 {0.17 1e-6} nodes_a_error_mv_vicm200 {11.0 1e-6}}]
} -result {{} {} {}}

test openloop-14 {pairs and the output sink stay out of the smallest headroom} -body {
    set zero [headroom_file headroom_vicm0.txt $low_end]
    set figures [support::figures [support::run openloop.tcl --data $fast --headroom $zero]]
    dict get $figures headroom_min_v_vicm0
} -result 0.19

test openloop-15 {headroom file without vcm} -body {
    set path [headroom_file headroom_vicm0.txt {gm1_tail_vsd 0.31 nodes_a_mv 463.0}]
    support::failure [support::run openloop.tcl --data $fast --headroom $path] {*headroom_vicm0.txt: no figure vcm_mv*}
} -result ok

test openloop-16 {headroom file without a tail, mirror or cascode} -body {
    set path [headroom_file headroom_vicm0.txt {gm1_pair_vsd 0.2 nodes_a_mv 463.0 vcm_mv 441.0}]
    support::failure [support::run openloop.tcl --data $fast --headroom $path] {*no tail, mirror or cascode figure*}
} -result ok

test openloop-17 {headroom file named without a suffix} -body {
    set path [headroom_file headroom.txt $low_end]
    support::failure [support::run openloop.tcl --data $fast --headroom $path] {*headroom.txt: name is not headroom_SUFFIX.txt*}
} -result ok

test openloop-18 {garbled headroom line} -body {
    set path [support::write_text headroom_vicm0.txt "gm1_tail_vsd = 3.1e-01\nvcm_mv = 4.4O\n"]
    support::failure [support::run openloop.tcl --data $fast --headroom $path] {*line 2: not 'name = number'*}
} -result ok

test openloop-19 {missing headroom file} -body {
    support::failure [support::run openloop.tcl --data $fast --headroom [support::path headroom_absent.txt]] {*headroom_absent.txt: no such file*}
} -result ok

support::cleanup
cleanupTests
