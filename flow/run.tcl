#!/usr/bin/env tclsh
package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} { fail "$name is not on PATH" }
    return [lindex $path 0]
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set work [file join $root build flow]
set ::env(TMPDIR) /tmp
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
if {![info exists ::env(FLOW_HOME)]} { set ::env(FLOW_HOME) /opt/orfs/flow }
set flow_home $::env(FLOW_HOME)
if {![file isfile [file join $flow_home Makefile]]} { fail "no OpenROAD flow in $flow_home" }
set cores 2

set openroad [tool openroad]
set yosys [tool yosys]
set sta [tool sta]
set make [tool make]

# corner libraries as config.mk gives them
proc config_value {name} {
    global make config
    if {[catch {exec $make -s -f $config --eval "print-%: ; @echo \$(\$*)" print-$name} value]} {
        fail "config.mk gives no $name: $value"
    }
    return [string trim $value]
}

set corners [config_value CORNERS]
if {$corners eq ""} { fail "config.mk sets no CORNERS" }
foreach corner $corners {
    set libs [config_value [string toupper $corner]_LIB_FILES]
    if {[llength $libs] != 1 || ![file readable $libs]} {
        fail "corner $corner has no single readable Liberty file ($libs)"
    }
    dict set corner_lib $corner $libs
}

# run the stock flow from scratch
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set start [clock seconds]
set status [catch {
    exec $make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$flow_home \
        NUM_CORES=$cores OPENROAD_EXE=$openroad YOSYS_EXE=$yosys OPENSTA_EXE=$sta \
        finish >& $log
}]
if {$status} {
    catch {exec tail -n 30 $log} tail
    puts stderr $tail
    fail "the OpenROAD flow failed, see $log"
}
puts stderr "flow: finished in [expr {[clock seconds] - $start}] s, log in $log"

set results [file join $work results sky130hd weyra_seq base]
set reports [file join $work reports sky130hd weyra_seq base]
set logs [file join $work logs sky130hd weyra_seq base]
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt $logs/5_2_route.json] {
    if {![file isfile $file]} { fail "no [file tail $file] from the flow" }
}

# routing violations: the metric and the report must agree
set handle [open $logs/5_2_route.json]
set metrics [json::json2dict [read $handle]]
close $handle
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "5_2_route.json has no detailedroute__route__drc_errors"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations] || $violations < 0} {
    fail "unreadable violation count '$violations'"
}
set handle [open $reports/5_route_drc.rpt]
set listed [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
if {$listed != $violations} {
    fail "5_route_drc.rpt lists $listed violations and the metric $violations"
}

# slack with one corner loaded at a time
set ::env(FLOW_ODB) $results/6_final.odb
set ::env(FLOW_SPEF) $results/6_final.spef
set ::env(FLOW_SDC) $sdc
foreach corner $corners {
    set ::env(FLOW_LIB) [dict get $corner_lib $corner]
    if {[catch {exec $openroad -exit -no_init -threads $cores [file join $root flow slack.tcl] 2>@1} output]} {
        puts stderr $output
        fail "timing of the $corner corner failed"
    }
    foreach figure {setup_slack_ns hold_slack_ns} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            puts stderr $output
            fail "no $figure at the $corner corner"
        }
        puts stderr "flow: $corner $figure = $value"
        if {![info exists worst($figure)] || $value < $worst($figure)} {
            set worst($figure) $value
        }
    }
}

puts "setup_slack_ns = $worst(setup_slack_ns)"
puts "hold_slack_ns = $worst(hold_slack_ns)"
puts "violations = $violations"
