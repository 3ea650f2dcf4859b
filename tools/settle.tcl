#!/usr/bin/env tclsh
# Clock cycles after the supply ramp until every column of a start-up record stays in its band

source [file join [file dirname [info script]] table.tcl]

namespace eval settle {}

# A record is a header (idx t, then one column a signal, each an error from its
# reference in volts) and one sample a line.
proc settle::read_record {path} {
    lassign [table::read $path] header rows
    if {[lrange $header 0 1] ne {idx t} || [llength $header] < 3} {
        error "expected the columns 'idx t' and at least one signal"
    }
    table::check_increasing $rows 1 time
    set samples {}
    foreach row $rows {
        lappend samples [lrange $row 1 end]
    }
    return [list [lrange $header 2 end] $samples]
}

# Returns the cycles from the end of the ramp to the first sample after which every
# signal stays within +-band, rounded up to whole cycles.
proc settle::cycles {samples band after period} {
    set last_outside ""
    set settled_at ""
    set seen 0
    foreach sample $samples {
        set time [lindex $sample 0]
        if {$time < $after} {
            continue
        }
        incr seen
        set inside 1
        foreach value [lrange $sample 1 end] {
            if {abs($value) > $band} {
                set inside 0
            }
        }
        if {!$inside} {
            set last_outside $time
            set settled_at ""
        } elseif {$settled_at eq ""} {
            set settled_at $time
        }
    }
    if {$seen == 0} {
        error "no sample after the ramp"
    }
    if {$settled_at eq ""} {
        error "not settled within the record: last sample outside +-$band V at $last_outside s"
    }
    return [expr {int(ceil(($settled_at - $after) / $period - 1e-9))}]
}

proc settle::main {arguments} {
    set record ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set record [file join $::env(SIGNOFF_DIR) startup.txt]
    }
    set band 0.02
    set after ""
    set period 250e-9
    if {[llength $arguments] % 2} {
        error "options come in pairs: --record PATH --after SECONDS --band VOLTS --period SECONDS"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --record { set record $value }
            --band { set band $value }
            --after { set after $value }
            --period { set period $value }
            default { error "unknown option '$option'" }
        }
    }
    foreach {name value} [list band $band after $after period $period] {
        if {![string is double -strict $value] || $value < 0} {
            error "--$name needs a number"
        }
    }
    if {!($period > 0) || !($band > 0)} {
        error "--period and --band must be positive"
    }
    lassign [read_record $record] names samples
    puts "settle_cycles = [cycles $samples $band $after $period]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $::argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
