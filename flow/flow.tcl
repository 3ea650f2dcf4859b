#!/usr/bin/env tclsh
# litaf_cal through the stock OpenROAD flow on sky130hd: violation count and worst slacks

package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable run_folder sky130hd/litaf_cal/base

    # The counts that stand at the end of the flow, by the metrics file that holds them.
    variable counts {
        5_2_route.json {
            detailedroute__route__drc_errors
            detailedroute__antenna__violating__nets
        }
        5_3_fillcell.json {
            design__violations
        }
        6_report.json {
            finish__timing__drv__max_slew
            finish__timing__drv__max_cap
            finish__timing__drv__max_fanout
            finish__timing__drv__setup_violation_count
            finish__timing__drv__hold_violation_count
        }
    }
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::metrics {path} {
    if {[catch {json::json2dict [read_file $path]} metrics] || [catch {dict size $metrics}]} {
        error "[file tail $path] is not a metrics file: $metrics"
    }
    return $metrics
}

proc flow::number {metrics key file} {
    if {![dict exists $metrics $key]} {
        error "$file has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        error "$file gives $key as '$value'"
    }
    return $value
}

# The final report must have timed both corners with the 5% derate of our SDC.
proc flow::check_timing_setup {logs results} {
    set log [read_file [file join $logs 6_report.log]]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S+" $log]} {
            error "the final report read no Liberty for the $corner corner"
        }
    }
    set sdc [read_file [file join $results 6_final.sdc]]
    foreach {side factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$side (\\S+)\\s*$" $sdc -> value]
            || ![string is double -strict $value] || abs($value - $factor) > 1e-6} {
            error "the final SDC has no $side derate of $factor"
        }
    }
}

proc flow::figures {logs results} {
    variable counts
    check_timing_setup $logs $results

    set violations 0
    set parts {}
    dict for {file keys} $counts {
        set metrics [metrics [file join $logs $file]]
        foreach key $keys {
            set value [number $metrics $key $file]
            if {$value < 0 || $value != int($value)} {
                error "$file gives $key as $value, not a count"
            }
            incr violations [expr {int($value)}]
            lappend parts "$key [expr {int($value)}]"
        }
    }

    set report [metrics [file join $logs 6_report.json]]
    set slacks {}
    foreach {figure key} {setup_slack_ns finish__timing__setup__ws hold_slack_ns finish__timing__hold__ws} {
        set value [number $report $key 6_report.json]
        # OpenSTA gives 1e30 where no path is constrained
        if {abs($value) > 1e6} {
            error "$key is $value: no constrained path"
        }
        dict set slacks $figure $value
    }
    return [list violations $violations {*}$slacks parts $parts]
}

proc flow::run {work} {
    variable root
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set log [file join $work flow.log]
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

    # Under `make check` the parent make's job flags reach this make through the
    # environment, and the flow's steps then race (no rule for 2_1_floorplan.sdc). The flow
    # runs its steps in order and its tools on NUM_CORES, so it starts without them.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES} {
        unset -nocomplain ::env($name)
    }
    if {[catch {exec {*}$command >& $log} message]} {
        set tail [join [lrange [split [string trimright [read_file $log]] \n] end-20 end] \n]
        error "the flow failed: $message\n$tail"
    }
}

proc flow::main {arguments} {
    variable root
    variable run_folder
    set work [file join $root build flow]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    }
    set logs ""
    set results ""
    if {[llength $arguments] % 2} {
        error "options come in pairs: --work FOLDER, or --logs FOLDER --results FOLDER of a finished run"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --work { set work [file normalize $value] }
            --logs { set logs $value }
            --results { set results $value }
            default { error "unknown option '$option'" }
        }
    }

    if {$logs eq "" && $results eq ""} {
        run $work
        set logs [file join $work logs $run_folder]
        set results [file join $work results $run_folder]
    } elseif {$logs eq "" || $results eq ""} {
        error "--logs and --results go together"
    }

    set figures [figures $logs $results]
    puts "counted: [join [dict get $figures parts] {, }]"
    puts "violations = [dict get $figures violations]"
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
