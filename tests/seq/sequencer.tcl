#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set build build/seq/check
file mkdir $build

set sources [list rtl/weyra_seq.sv tests/seq/weyra_seq_check.sv]
set tests {
    weyra_seq_tb       tests/seq/weyra_seq_tb.sv
    weyra_seq_reset_tb tests/seq/weyra_seq_reset_tb.sv
}

proc stop {message} {
    puts stderr "sequencer: $message"
    exit 1
}

set total 0
foreach {top bench} $tests {
    set image $build/$top.vvp
    file delete -force $image

    # compile
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources $bench 2>@1} log]} {
        puts $log
        stop "$top does not compile"
    }
    if {$log ne ""} {
        puts $log
    }

    # simulate
    if {[catch {exec vvp -n $image 2>@1} log]} {
        puts $log
        stop "$top failed in vvp"
    }
    puts $log

    set counts [regexp -all -inline -line "^$top: failures (\\d+)\$" $log]
    if {[llength $counts] != 2} {
        stop "$top printed no count of failures"
    }
    incr total [lindex $counts 1]
}

puts "failures = $total"
