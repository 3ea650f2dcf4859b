#!/usr/bin/env tclsh
# Block runs of one mismatch draw: each deck body on signoff's header and netlist, one ngspice at a time

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # deck bodies of one draw, with the figures each must print
    variable decks {
        ota {
            benches/blocks_ota.sp
            {ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv
             ota1_gain ota2_gain ota3_gain ota4_gain
             ota1_input_ff ota2_input_ff ota3_input_ff ota4_input_ff}
        }
        comparator {
            benches/blocks_comparator.sp
            {cmp_offset_mv}
        }
        trim {
            benches/blocks_trim.sp
            {trim_step0_mv trim_step1_mv trim_step2_mv trim_step3_mv trim_step4_mv trim_step5_mv
             half_step_mv}
        }
    }
}

source [file join [file dirname [info script]] deck.tcl]

# Runs one deck of the draw by its name (ota, comparator or trim) in folder; returns its figures.
proc blocks::run {name folder} {
    variable root
    variable decks
    if {![dict exists $decks $name]} {
        error "no deck '$name': one of [join [dict keys $decks] {, }]"
    }
    lassign [dict get $decks $name] body figures
    return [deck::run blocks_$name [deck::read_file [file join $root $body]] $figures $folder]
}

# Runs every deck of one draw; returns their figures in deck order.
proc blocks::draw {directory} {
    variable decks
    set figures {}
    foreach name [dict keys $decks] {
        dict for {figure value} [run $name $directory] {
            if {[dict exists $figures $figure]} {
                error "$figure printed by two decks"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}
