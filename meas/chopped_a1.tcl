source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the n1 difference settles on one time constant after each input change, so the
# means over equal spans of whole frames form a geometric series. the ratio is read
# from the second to fourth spans after the step, while the change is still large,
# because near the end the differences are down to solver noise. that ratio then
# extrapolates the last two spans after the step and the last two before it.
proc span_means {time values starts frames frame} {
    set means {}
    foreach start $starts {
        lappend means [measure::mean $time $values $start [expr {$start + $frames * $frame}]]
    }
    return $means
}

measure::main {
    set options [measure::options $argv {
        data  {file {}}
        start {positive {}}
        step  {positive {}}
        frame {positive 40e-6}
        span  {count 4}
    }]
    dict with options {}

    set table [measure::read [measure::locate_file $data]]
    set time [measure::scale $table]
    set n1 [measure::column $table n1d]
    set input [measure::column $table vpin]

    # whole frames either side of the step
    set slack [expr {1e-6 * $frame}]
    set before [expr {int(floor(($step - $start) / $frame + 1e-6))}]
    if {abs($start + $before * $frame - $step) > $slack} {
        error "the step at $step does not fall on a frame start (start $start, frame $frame)"
    }
    set after [expr {int(floor(([lindex $time end] - $step) / $frame + 1e-6))}]
    set length [expr {$span * $frame}]
    if {$before < 2 * $span} {
        error "$before whole frames before the step, [expr {2 * $span}] are needed"
    }
    if {$after < 5 * $span} {
        error "$after whole frames after the step, [expr {5 * $span}] are needed"
    }

    set early [span_means $time $n1 [list [expr {$step + $length}] [expr {$step + 2 * $length}] \
        [expr {$step + 3 * $length}]] $span $frame]
    set first [expr {$step + ($after - 2 * $span) * $frame}]
    set late [span_means $time $n1 [list $first [expr {$first + $length}]] $span $frame]
    set first [expr {$step - 2 * $length}]
    set before_step [span_means $time $n1 [list $first [expr {$first + $length}]] $span $frame]

    # limits
    lassign $early m0 m1 m2
    if {$m1 == $m0} {
        error "the n1 difference does not move after the step"
    }
    set ratio [expr {($m2 - $m1) / ($m1 - $m0)}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "the n1 difference does not settle after the step (span ratio $ratio)"
    }
    set gain [expr {$ratio / (1.0 - $ratio)}]
    lassign $late l0 l1
    set final [expr {$l1 + ($l1 - $l0) * $gain}]
    lassign $before_step b0 b1
    set initial [expr {$b1 + ($b1 - $b0) * $gain}]

    set tail [expr {$step + $after * $frame}]
    set change [expr {[measure::mean $time $input [expr {$tail - $length}] $tail]
        - [measure::mean $time $input [expr {$step - $length}] $step]}]
    if {abs($change) < 1e-9} {
        error "the input difference changes by [expr {1e6 * $change}] uV at the step, less than 1 nV"
    }
    set a1 [expr {($final - $initial) / $change}]

    measure::figure a1 $a1
    measure::figure a1_db [expr {20.0 * log10(abs($a1))}]
    measure::figure a1_tau_us [expr {1e6 * $length / log(1.0 / $ratio)}]
    measure::figure n1_step_mv [expr {1e3 * ($final - $initial)}]
    measure::figure input_step_uv [expr {1e6 * $change}]
}
