package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "bench.tcl: error: $name is not set"
        exit 1
    }
}
set directory $env(SIGNOFF_DIR)
set cpu [dict create]

# deck preparation
# the deck keeps its title line, gets the corner's header and cells, and runs at the
# corner's supply, as a deck bench does. the project's own includes are written in
# place, less those of the cell netlists, and d_cosim gets a short link to the sequencer
# in the run folder.
proc prepare {source target} {
    global root env directory
    set lines [expand [file join $root $source]]
    set out [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            regsub {\mvdd=[^ ]+} $line "vdd=$env(SIGNOFF_VDD)" line
        }
        lappend out [string map [list [file join $root build seq weyra_seq.vvp] ./cosim] $line]
    }
    set handle [open [file join $directory $target] w]
    puts $handle [join $out \n]
    close $handle

    set link [file join $directory cosim]
    file delete $link
    file link -symbolic $link [file join $root build seq weyra_seq.vvp]
}

proc expand {path} {
    global root
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^\s"]+)"?\s*$} $line -> name]} {
            set name [file normalize [file join [file dirname $path] $name]]
            if {[string match $root/build/netlist/* $name]} {
                continue
            }
            if {[string match $root/* $name]} {
                lappend out "* $line"
                lappend out {*}[expand $name]
                continue
            }
        }
        lappend out $line
    }
    return $out
}

# one batch run in the run folder; returns its output
proc run {name command} {
    global directory cpu
    set status [catch {
        exec -ignorestderr env TMPDIR=/tmp OMP_NUM_THREADS=1 \
            /usr/bin/time -f "%U %S" -o [file join $directory $name.time] \
            {*}$command < /dev/null > [file join $directory $name.log] 2>@1
    } message]
    set handle [open [file join $directory $name.log]]
    set log [read $handle]
    close $handle
    if {$status != 0} {
        error "$name failed: $message"
    }
    dict set cpu $name [cpu_seconds [file join $directory $name.time]]
    return $log
}

proc simulate {name deck} {
    global directory
    prepare $deck $name.sp
    set log [run $name [list sh -c "cd '$directory' && exec ngspice -b $name.sp"]]
    foreach pattern {{(?n)^Error\M.*} {(?n)^.*simulation\(s\) aborted.*} {(?n)^.*doAnalyses: .*}
            {(?n)^.*Timestep too small.*} {(?n)^.*Unable to open.*} {(?n)^.*mismatched XSPICE.*}} {
        if {[regexp $pattern $log found]} {
            error "ngspice on $name: $found"
        }
    }
    return $log
}

# user and system time of a child, as /usr/bin/time wrote them
proc cpu_seconds {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        error "no CPU time in $path"
    }
    return [expr {$user + $system}]
}

# "name = number" lines of an output
proc figures {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp "(?n)^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![measure::finite $value]} {
            error "no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# reach of reach * tanh(gm * v / reach) that passes through current at v
proc tanh_reach {gm v current} {
    set low $current
    set high [expr {100.0 * $current}]
    if {$gm * $v <= $current} {
        return $high
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle * tanh($gm * $v / $middle) < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

set closed_names {ripple_uvpp ripple_off_uvpp rejection_db offset_uv gain_db}

measure::main {
    # block benches
    set dc [figures [simulate model_dc benches/model_dc.sp] {vcm_v vsh_v gm1_slope_s1
        gm1_zero_s1 gm1_slope_s0 gm1_zero_s0 gmff_slope_s1 ga_s1 ga_s0 gm2_slope_s1 gx_s1}]
    set gmc [figures [simulate model_gmc benches/model_gmc.sp] {gmc_slope gmc_high gmc_low}]
    simulate model_edges benches/model_edges.sp

    # frames 3 and 4, after the two frames of clear
    set edges [figures [run measure_edges [list tclsh [file join $root meas edges.tcl] \
        --data [file join $directory model_edges.dat] --first [expr {3 * 40e-6}]]] {
        charge_integrate_fall_fc charge_integrate_rise_fc shuffle_step_mv
        charge_chin_chop1_fc charge_chin_chop2_fc charge_chout_chop1_fc charge_chout_chop2_fc}]
    dict with dc {}
    dict with gmc {}
    dict with edges {}

    # model parameters
    # the pair's offset current is the part that keeps its sign through both chopper states
    set gm1 [expr {abs($gm1_slope_s1)}]
    set offset [expr {0.5 * ($gm1_zero_s1 + $gm1_zero_s0) / $gm1_slope_s1}]
    set conductance [expr {-0.5 * ($ga_s1 + $ga_s0)}]
    set gm_c [expr {abs($gmc_slope)}]
    set reach [tanh_reach $gm_c 0.2 [expr {min(abs($gmc_high), abs($gmc_low))}]]
    # the gm_c hold capacitor is taken as drawn, and the fold conductance keeps its fit to
    # dc_gain_db, so gx from the held-x bench is printed only
    set c_hold 0.5e-12
    set parameters [dict create \
        dut.vcm $vcm_v dut.vsh $vsh_v \
        dut.gm1.gm $gm1 dut.gm1.conductance $conductance \
        dut.rrn.gm_c $gm_c dut.rrn.reach $reach \
        dut.rrn.charge_integrate_fall [expr {1e-15 * $charge_integrate_fall_fc}] \
        dut.rrn.charge_integrate_rise [expr {1e-15 * $charge_integrate_rise_fc}] \
        dut.rrn.charge_shuffle [expr {$c_hold * 1e-3 * $shuffle_step_mv}] \
        dut.chin.charge_chop1 [expr {1e-15 * $charge_chin_chop1_fc}] \
        dut.chin.charge_chop2 [expr {1e-15 * $charge_chin_chop2_fc}] \
        dut.chout.charge_chop1 [expr {1e-15 * $charge_chout_chop1_fc}] \
        dut.chout.charge_chop2 [expr {1e-15 * $charge_chout_chop2_fc}] \
        dut.gm2.gm [expr {abs($gm2_slope_s1)}] \
        dut.gmff.gm [expr {abs($gmff_slope_s1)}]]

    # model on the closed stimulus
    set handle [open [file join $directory model_settings.sv] w]
    puts $handle "module weyra_model_settings;"
    dict for {name value} $parameters {
        puts $handle "    defparam weyra_model_closed.$name = [format %.6e $value];"
    }
    puts $handle "endmodule"
    close $handle
    set sources [lmap file {rtl/weyra_seq.sv model/weyra_model.sv model/weyra_model_closed.sv} {
        file join $root $file
    }]
    run model_compile [list iverilog -g2012 -s weyra_model_closed -s weyra_model_settings \
        -Pweyra_model_closed.offset=[format %.6e $offset] -Pweyra_model_closed.vdd=$env(SIGNOFF_VDD) \
        -o [file join $directory model.vvp] {*}$sources [file join $directory model_settings.sv]]
    run model_closed [list vvp -n [file join $directory model.vvp] \
        +data=[file join $directory model_closed.dat]]
    set model [figures [run measure_model [list tclsh [file join $root meas closed.tcl] \
        --data [file join $directory model_closed.dat] --on 0.5e-3 --off 2.6e-3]] $closed_names]

    # transistors on the same sample
    simulate closed benches/closed.sp
    set transistors [figures [run measure_closed [list tclsh [file join $root meas closed.tcl] \
        --data [file join $directory closed.dat] --on 0.5e-3 --off 2.6e-3]] $closed_names]

    # parameters as used
    measure::figure gm1_us [expr {1e6 * $gm1}]
    measure::figure gm1_offset_uv [expr {1e6 * $offset}]
    measure::figure gm1_chopped_residue_na [expr {1e9 * 0.5 * ($gm1_zero_s1 - $gm1_zero_s0)}]
    measure::figure ra_conductance_ns [expr {1e9 * $conductance}]
    measure::figure gm_c_us [expr {1e6 * $gm_c}]
    measure::figure gm_c_reach_na [expr {1e9 * $reach}]
    measure::figure gm2_us [expr {1e6 * abs($gm2_slope_s1)}]
    measure::figure gmff_us [expr {1e6 * abs($gmff_slope_s1)}]
    measure::figure gx_ns [expr {-1e9 * $gx_s1}]
    measure::figure vcm_mv [expr {1e3 * $vcm_v}]
    measure::figure vsh_mv [expr {1e3 * $vsh_v}]
    foreach name {charge_integrate_fall_fc charge_integrate_rise_fc charge_chin_chop1_fc
            charge_chin_chop2_fc charge_chout_chop1_fc charge_chout_chop2_fc shuffle_step_mv} {
        measure::figure $name [set $name]
    }

    # model against transistors
    foreach name $closed_names {
        measure::figure model_$name [dict get $model $name]
        measure::figure transistor_$name [dict get $transistors $name]
    }
    set model_rejection [dict get $model rejection_db]
    set transistor_rejection [dict get $transistors rejection_db]
    measure::figure rejection_error_db [expr {abs($model_rejection - $transistor_rejection)}]

    # CPU time of each part
    set blocks 0.0
    foreach name {model_dc model_gmc model_edges measure_edges} {
        set blocks [expr {$blocks + [dict get $cpu $name]}]
    }
    measure::figure blocks_cpu_s $blocks
    measure::figure model_cpu_s [expr {[dict get $cpu model_compile] + [dict get $cpu model_closed]
        + [dict get $cpu measure_model]}]
    measure::figure transistor_cpu_s [expr {[dict get $cpu closed] + [dict get $cpu measure_closed]}]
}
