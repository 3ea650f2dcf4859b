#!/usr/bin/env tclsh
# Figures of a recorded power-up calibration: cycles to done, final code, offset before and after

source [file join [file dirname [info script]] table.tcl]

namespace eval powerup {}

# A record has one line a cycle, late in ph1: the cycle counted from the reset release, the
# held output w in volts, and the code, half and done pins as read there.
proc powerup::figures {path} {
    lassign [table::read $path {idx cycle w code half_on done_on}] header rows
    table::check_increasing $rows 1 cycle

    # the first sample with done high
    set done_index ""
    set index 0
    foreach row $rows {
        if {[lindex $row 5] > 0.5} {
            set done_index $index
            break
        }
        incr index
    }
    if {$done_index eq ""} {
        error "done never rose within the record"
    }
    set cycles [expr {int(round([lindex $rows $done_index 1]))}]

    # the output before the search: the last sample with half still off and not yet done
    set before ""
    foreach row [lrange $rows 0 [expr {$done_index - 1}]] {
        if {[lindex $row 1] < 0} {
            continue
        }
        if {[lindex $row 4] > 0.5} {
            break
        }
        set before [lindex $row 2]
    }
    if {$before eq ""} {
        error "no sample after the reset release with half off before the search"
    }

    # the output after done, from the second sample on, with the final code held
    set after [lrange $rows [expr {$done_index + 1}] end]
    if {[llength $after] < 10} {
        error "only [llength $after] samples after done, 10 needed"
    }
    set code [lindex $rows $done_index 3]
    set sum 0.0
    foreach row $after {
        if {[lindex $row 3] != $code} {
            error "the code moved after done: [expr {int($code)}], then [expr {int([lindex $row 3])}]"
        }
        if {[lindex $row 4] > 0.5 || [lindex $row 5] < 0.5} {
            error "half on or done low at cycle [expr {int([lindex $row 1])}] after done"
        }
        set sum [expr {$sum + [lindex $row 2]}]
    }
    set mean [expr {$sum / [llength $after]}]
    return [list cycles $cycles code [expr {int($code)}] \
        offset_before_mv [expr {1e3 * $before}] offset_after_mv [expr {1e3 * $mean}]]
}

proc powerup::main {arguments} {
    set record ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set record [file join $::env(SIGNOFF_DIR) powerup.txt]
    }
    if {[llength $arguments] == 1} {
        set record [lindex $arguments 0]
    } elseif {[llength $arguments] > 1 || $record eq ""} {
        error "usage: powerup.tcl \[RECORD\] (or SIGNOFF_DIR set)"
    }
    foreach {name value} [figures $record] {
        if {[string match *_mv $name]} {
            puts [format "%s = %.3f" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {powerup::main $argv} message]} {
        puts stderr "powerup: $message"
        exit 1
    }
}
