#!/usr/bin/env tclsh
# cmp's crossings against the rises of ph2 that clock litaf_cal, and the budget that its SDC gives them

source [file join [file dirname [info script]] table.tcl]

namespace eval cmp_timing {
    variable columns {time v(vdd) v(ph2) v(cmp)}
}

# Mid-supply crossings of one column as {time rising} pairs, interpolated linearly between samples.
proc cmp_timing::crossings {rows column} {
    set result {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set level [expr {[lindex $row $column] - [lindex $row 1] / 2.0}]
        if {$previous ne ""} {
            lassign $previous last_time last_level
            if {($last_level < 0) != ($level < 0)} {
                set at [expr {$last_time + ($time - $last_time) * $last_level / ($last_level - $level)}]
                lappend result [list $at [expr {$level >= 0}]]
            }
        }
        set previous [list $time $level]
    }
    return $result
}

# Each crossing of cmp after the settling time is held against the clock edges around it:
# settle is the time to the next rise of ph2, hold the time since the last one.
proc cmp_timing::measure {rows after expect} {
    set edges {}
    foreach crossing [crossings $rows 2] {
        lassign $crossing time rising
        if {$rising} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 2} {
        error "ph2 rises [llength $edges] times in the record: no clock period"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set previous ""
    foreach edge $edges {
        if {$previous ne "" && abs($edge - $previous - $period) > 1e-3 * $period} {
            error [format "ph2 rises %.3f ns after the rise before it, against a %.3f ns period" \
                [expr {($edge - $previous) * 1e9}] [expr {$period * 1e9}]]
        }
        set previous $edge
    }

    set count 0
    set settle ""
    set hold ""
    foreach crossing [crossings $rows 3] {
        set time [lindex $crossing 0]
        if {$time <= $after} {
            continue
        }
        incr count
        set before ""
        set next ""
        foreach edge $edges {
            if {$edge < $time} {
                set before $edge
            } elseif {$next eq ""} {
                set next $edge
            }
        }
        if {$before eq "" || $next eq ""} {
            error [format "cmp crosses mid-supply at %.3f ns, outside the clock edges of the record" \
                [expr {$time * 1e9}]]
        }
        if {$settle eq "" || $next - $time < $settle} {
            set settle [expr {$next - $time}]
        }
        if {$hold eq "" || $time - $before < $hold} {
            set hold [expr {$time - $before}]
        }
    }
    if {$count != $expect} {
        error "cmp crosses mid-supply $count times after [expr {$after * 1e9}] ns, against the $expect decisions of the bench"
    }
    return [dict create period $period decisions $count settle $settle hold $hold]
}

# The SDC is evaluated in a safe interpreter that knows only the commands below, so a
# command that could bear on the cmp budget and is not read here fails the bench.
proc cmp_timing::read_sdc {path port} {
    variable sdc
    if {![file isfile $path]} {
        error "no SDC at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sdc [dict create clocks {} max {} min {}]
    set interp [interp create -safe]
    foreach command {current_design set_clock_uncertainty set_timing_derate set_output_delay
            set_driving_cell set_load} {
        interp alias $interp $command {} cmp_timing::ignore
    }
    foreach command {get_ports get_clocks} {
        interp alias $interp $command {} cmp_timing::names
    }
    interp alias $interp all_outputs {} cmp_timing::names outputs
    interp alias $interp create_clock {} cmp_timing::create_clock
    interp alias $interp set_input_delay {} cmp_timing::set_input_delay $port
    set status [catch {$interp eval $text} message]
    interp delete $interp
    if {$status} {
        error "[file tail $path]: $message"
    }

    if {[dict size [dict get $sdc clocks]] != 1} {
        error "[file tail $path] creates [dict size [dict get $sdc clocks]] clocks, not one"
    }
    set period [lindex [dict values [dict get $sdc clocks]] 0]
    foreach side {max min} {
        set delays [dict get $sdc $side]
        if {[llength $delays] == 0} {
            error "[file tail $path] sets no $side input delay on $port"
        }
        lassign [lindex $delays end] clock value
        if {![dict exists $sdc clocks $clock]} {
            error "[file tail $path] times $port against '$clock', which it does not create"
        }
        dict set result $side $value
    }
    dict set result period $period
    return $result
}

proc cmp_timing::ignore {args} {}

proc cmp_timing::names {args} {
    return [concat {*}$args]
}

proc cmp_timing::create_clock {args} {
    variable sdc
    set name ""
    set period ""
    while {[llength $args] > 1} {
        set args [lassign $args option value]
        switch -- $option {
            -name { set name $value }
            -period { set period $value }
            -waveform {
                if {[llength $value] != 2 || [lindex $value 0] != 0} {
                    error "a clock that does not rise at 0 is not read"
                }
            }
            default { error "create_clock $option is not read" }
        }
    }
    if {![string is double -strict $period] || $period <= 0} {
        error "create_clock has no period"
    }
    if {$name eq ""} {
        set name [lindex $args 0]
    }
    dict set sdc clocks $name $period
}

proc cmp_timing::set_input_delay {port args} {
    variable sdc
    set sides {max min}
    set clock ""
    while {[llength $args] > 2} {
        set args [lassign $args option]
        switch -- $option {
            -clock { set args [lassign $args clock] }
            -max { set sides max }
            -min { set sides min }
            default { error "set_input_delay $option is not read" }
        }
    }
    if {[llength $args] != 2} {
        error "set_input_delay needs a delay and its ports"
    }
    lassign $args value ports
    if {![string is double -strict $value]} {
        error "set_input_delay gives '$value' as a delay"
    }
    if {$port in $ports} {
        foreach side $sides {
            dict lappend sdc $side [list $clock $value]
        }
    }
}

proc cmp_timing::main {arguments} {
    variable columns
    set record ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set record [file join $::env(SIGNOFF_DIR) cmp_timing.txt]
    }
    set sdc_path flow/litaf_cal.sdc
    set port cmp
    set after ""
    set expect ""
    if {[llength $arguments] % 2} {
        error "options come in pairs: --record PATH --sdc PATH --after SECONDS --expect COUNT"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --record { set record $value }
            --sdc { set sdc_path $value }
            --after { set after $value }
            --expect { set expect $value }
            default { error "unknown option '$option'" }
        }
    }
    if {![string is double -strict $after] || $after < 0} {
        error "--after needs a time in seconds"
    }
    if {![string is integer -strict $expect] || $expect < 1} {
        error "--expect needs the count of decisions"
    }

    lassign [table::read $record $columns] header rows
    table::check_increasing $rows 0 time
    set circuit [measure $rows $after $expect]
    set budget [read_sdc $sdc_path $port]

    # SDC times are in ns
    set period [expr {[dict get $budget period] * 1e-9}]
    if {abs([dict get $circuit period] - $period) > 1e-3 * $period} {
        error [format "ph2 runs at a %.3f ns period and the SDC's clock at %.3f ns" \
            [expr {[dict get $circuit period] * 1e9}] [dict get $budget period]]
    }
    set settle [expr {[dict get $circuit settle] * 1e9}]
    set hold [expr {[dict get $circuit hold] * 1e9}]
    set sdc_settle [expr {[dict get $budget period] - [dict get $budget max]}]
    set sdc_hold [dict get $budget min]
    puts "decisions = [dict get $circuit decisions]"
    puts [format "cmp_settle_ns = %.3f" $settle]
    puts [format "sdc_settle_ns = %.3f" $sdc_settle]
    puts [format "setup_margin_ns = %.3f" [expr {$settle - $sdc_settle}]]
    puts [format "cmp_hold_ns = %.3f" $hold]
    puts [format "sdc_hold_ns = %.3f" $sdc_hold]
    puts [format "hold_margin_ns = %.3f" [expr {$hold - $sdc_hold}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cmp_timing::main $::argv} message]} {
        puts stderr "cmp_timing: $message"
        exit 1
    }
}
