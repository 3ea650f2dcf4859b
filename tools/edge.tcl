#!/usr/bin/env tclsh
# Tone bench beside the model: the whole filter's gain at each tone on transistors, and the
# model's at this corner. Without options it is the edge bench at 200 kHz.

source [file join [file dirname [info script]] tone.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval edge {
    # deck, the figure it gives, the sign that turns the model's gain into the figure (an
    # attenuation is minus the gain), then each tone: its frequency, the model's gain there
    # and the suffix of its figure names (none for the deck's own tone)
    variable benches {
        edge {benches/edge.sp gain_db 1 {{200k gain_200k_db ""}}}
        stop {benches/stop.sp atten_db -1 {{600k gain_600k_db ""} {1meg gain_1m_db _1m}}}
    }
}

# The printed lines: the transistors' figure as the tone bench prints it, the model's, and
# the size of their difference, which the agreement rows bound. A suffix goes before the
# unit of each name, so the 1 MHz tone of the stop bench reads atten_1m_db.
proc edge::report {figure transistors model {suffix ""}} {
    set figure [regsub {_db$} $figure "${suffix}_db"]
    list [format "%s = %.6g" $figure $transistors] \
        [format "model_%s = %.6f" $figure $model] \
        [format "model_delta%s_db = %.6f" $suffix [expr {abs($model - $transistors)}]]
}

# The deck with its tone set to frequency (a SPICE number such as 1meg). The deck must set
# ftone on exactly one .param line of its own.
proc edge::at_tone {body frequency} {
    set pattern {^(\.param\s+ftone=)\S+}
    set count [regsub -all -line -nocase $pattern $body "\\1$frequency" result]
    if {$count != 1} {
        error "the deck sets ftone on $count .param lines, not one"
    }
    return $result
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
    lassign [dict get $benches $name] deck figure sign tones

    # transistors, one run a tone
    set body [deck::read_file [file join $model::root $deck]]
    set folder [deck::setting SIGNOFF_DIR]
    set record [file join $folder samples.txt]
    set measured {}
    foreach tone $tones {
        lassign $tone frequency model_figure suffix
        file delete $record
        deck::run $name$suffix [at_tone $body $frequency] {}
        set transistors [dict get [tone::analyse [tone::read_record $record]] $figure]
        if {$suffix ne ""} {
            file rename -force $record [file join $folder samples$suffix.txt]
        }
        puts [lindex [report $figure $transistors 0.0 $suffix] 0]
        lappend measured $transistors
    }

    set model [model::at_corner]
    foreach tone $tones transistors $measured {
        lassign $tone frequency model_figure suffix
        set gain [expr {$sign * [dict get $model $model_figure]}]
        puts [join [lrange [report $figure $transistors $gain $suffix] 1 end] \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main $::argv} message]} {
        puts stderr "edge: $message"
        exit 1
    }
}
