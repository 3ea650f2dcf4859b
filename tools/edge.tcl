#!/usr/bin/env tclsh
# Tone bench beside the model: the whole filter's gain at one tone on transistors, and the
# model's at this corner. Without options it is the edge bench at 200 kHz.

source [file join [file dirname [info script]] tone.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval edge {
    # deck, the figure it gives, the model's gain at the same tone, and the sign that turns
    # that gain into the figure (an attenuation is minus the gain)
    variable benches {
        edge {benches/edge.sp gain_db gain_200k_db 1}
        stop {benches/stop.sp atten_db gain_600k_db -1}
    }
}

# The printed lines: the transistors' figure as the tone bench prints it, the model's, and
# the size of their difference, which the agreement rows bound.
proc edge::report {figure transistors model} {
    list [format "%s = %.6g" $figure $transistors] \
        [format "model_%s = %.6f" $figure $model] \
        [format "model_delta_db = %.6f" [expr {abs($model - $transistors)}]]
}

proc edge::main {arguments} {
    variable benches
    set name edge
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--bench"} {
        set name [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: edge.tcl ?--bench [join [dict keys $benches] |]?"
    }
    if {![dict exists $benches $name]} {
        error "no tone bench $name: [join [dict keys $benches] {, }]"
    }
    lassign [dict get $benches $name] deck figure model_figure sign

    set body [deck::read_file [file join $model::root $deck]]
    deck::run $name $body {}
    set record [file join [deck::setting SIGNOFF_DIR] samples.txt]
    set transistors [dict get [tone::analyse [tone::read_record $record]] $figure]
    puts [lindex [report $figure $transistors 0.0] 0]

    set model [expr {$sign * [dict get [model::at_corner] $model_figure]}]
    puts [join [lrange [report $figure $transistors $model] 1 end] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main $::argv} message]} {
        puts stderr "edge: $message"
        exit 1
    }
}
