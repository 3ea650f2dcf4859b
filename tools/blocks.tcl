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
             half_step_mv trim_full_scale_mv}
        }
        noise {
            benches/blocks_noise.sp
            {noise_summer_mv noise_q1_fc noise_q2_fc noise_q3_fc noise_preamp_out_mv preamp_gain
             noise_kt_j}
        }
    }

    # The common plates float on ph2, so the charge that the ladder taps give the trim units
    # depends on the code, and the bits alone add up to 0.4 to 1.2 % more than the change
    # from code 0 to 63 at the three corners. More than 2 % fails the draw.
    variable trim_tolerance 0.02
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
    set result [deck::run blocks_$name [deck::read_file [file join $root $body]] $figures $folder]
    if {$name eq "trim"} {
        check_trim $result
    }
    return $result
}

# Sum of the six bit steps less the full-scale change, in mV; fails where they disagree.
proc blocks::check_trim {figures} {
    variable trim_tolerance
    set sum 0.0
    foreach bit {0 1 2 3 4 5} {
        set sum [expr {$sum + [dict get $figures trim_step${bit}_mv]}]
    }
    set full [dict get $figures trim_full_scale_mv]
    if {!($full > 0)} {
        error "trim full-scale change of $full mV is not positive"
    }
    set difference [expr {$sum - $full}]
    if {abs($difference) > $trim_tolerance * $full} {
        error [format "the trim bits add up to %.4g mV against a full-scale change of %.4g mV" \
            $sum $full]
    }
    return $difference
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
