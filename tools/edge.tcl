#!/usr/bin/env tclsh
# Edge bench: the whole filter's gain at 200 kHz on transistors, and the model's at this corner

source [file join [file dirname [info script]] tone.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval edge {}

# The printed lines: the transistors' gain as the tone bench prints it, the model's, and the
# size of their difference, which the agreement row bounds.
proc edge::report {transistors model} {
    list [format "gain_db = %.6g" $transistors] \
        [format "model_gain_db = %.6f" $model] \
        [format "model_delta_db = %.6f" [expr {abs($model - $transistors)}]]
}

proc edge::main {} {
    set body [deck::read_file [file join $model::root benches edge.sp]]
    deck::run edge $body {}
    set record [file join [deck::setting SIGNOFF_DIR] samples.txt]
    set transistors [dict get [tone::analyse [tone::read_record $record]] gain_db]
    puts [lindex [report $transistors 0.0] 0]

    set model [dict get [model::at_corner] gain_200k_db]
    puts [join [lrange [report $transistors $model] 1 end] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main} message]} {
        puts stderr "edge: $message"
        exit 1
    }
}
