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

    # trim DAC bands, as fractions
    # In 60 draws, 20 at each corner, every bit reads 1.963 to 2.017 times the one below, so
    # 3 % leaves 1 % to spare and fails a bit that is missing, halved or 0.85 mV off. The half
    # step is one unit swung over half the span of a bit, and reads 1.004 to 1.038 of half
    # the LSB, so 10 % around 1 passes with 6 % to spare and fails a half step that is
    # missing, halved or as large as the LSB. The common plates float on ph2, so the charge
    # that the ladder taps give the units depends on the code, and the bits alone add up to
    # 0.25 to 1.17 % more than full scale, never less.
    variable bit_ratio_band 0.03
    variable half_step_band 0.10
    variable excess_range {0.0 0.016}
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
    set text [deck::read_file [file join $root $body]]
    set result [deck::run blocks_$name $text $figures $folder]
    if {$name eq "trim"} {
        # At reltol 1e-3 about one draw in 300 reads a single step a few tenths of a mV off,
        # which the check catches. Such a draw is read again at 1e-4, and that reading must
        # pass the check too.
        if {[catch {check_trim $result} message]} {
            puts "trim deck: $message; read again at reltol 1e-4"
            set result [deck::run blocks_trim_tight [tightened $text] $figures $folder]
            check_trim $result
        }
    }
    return $result
}

# The deck body with every reltol it sets made 1e-4.
proc blocks::tightened {text} {
    set count [regsub -all {reltol=[0-9.eE+-]+} $text reltol=1e-4 text]
    if {$count == 0} {
        error "the deck sets no reltol to tighten"
    }
    return $text
}

# The bit whose step lies furthest from twice the step of the bit below, and its step over
# twice that step.
proc blocks::trim_worst_ratio {figures} {
    set worst ""
    foreach bit {1 2 3 4 5} {
        set step [dict get $figures trim_step${bit}_mv]
        set below [dict get $figures trim_step[expr {$bit - 1}]_mv]
        if {!($below > 0)} {
            error "trim step [expr {$bit - 1}] of $below mV is not positive"
        }
        set ratio [expr {$step / (2.0 * $below)}]
        if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 1] - 1)} {
            set worst [list $bit $ratio]
        }
    }
    return $worst
}

# The half step over half of trim step 0.
proc blocks::trim_half_ratio {figures} {
    set lsb [dict get $figures trim_step0_mv]
    if {!($lsb > 0)} {
        error "trim step 0 of $lsb mV is not positive"
    }
    return [expr {[dict get $figures half_step_mv] / (0.5 * $lsb)}]
}

# Fails a draw whose trim bits are not binary, whose half step is not half the LSB, or whose
# bits add up to other than a little more than full scale. Returns the sum of the six bit
# steps less the full-scale change, in mV.
proc blocks::check_trim {figures} {
    variable bit_ratio_band
    variable half_step_band
    variable excess_range
    set sum 0.0
    foreach bit {0 1 2 3 4 5} {
        set step [dict get $figures trim_step${bit}_mv]
        if {!($step > 0)} {
            error "trim step $bit of $step mV is not positive"
        }
        set sum [expr {$sum + $step}]
    }
    set full [dict get $figures trim_full_scale_mv]
    if {!($full > 0)} {
        error "trim full-scale change of $full mV is not positive"
    }

    lassign [trim_worst_ratio $figures] bit ratio
    if {abs($ratio - 1) > $bit_ratio_band} {
        error [format "trim step %d of %.4g mV is %.4f times twice step %d (%.4g mV), outside 1 +- %g" \
            $bit [dict get $figures trim_step${bit}_mv] $ratio [expr {$bit - 1}] \
            [dict get $figures trim_step[expr {$bit - 1}]_mv] $bit_ratio_band]
    }

    set half [trim_half_ratio $figures]
    if {abs($half - 1) > $half_step_band} {
        error [format "the half step of %.4g mV is %.4f times half of trim step 0 (%.4g mV), outside 1 +- %g" \
            [dict get $figures half_step_mv] $half [dict get $figures trim_step0_mv] $half_step_band]
    }

    lassign $excess_range low high
    set excess [expr {($sum - $full) / $full}]
    if {$excess < $low || $excess > $high} {
        error [format "the trim bits add up to %.4g mV against a full-scale change of %.4g mV, %.2f %% over it, outside %g to %g %%" \
            $sum $full [expr {100 * $excess}] [expr {100 * $low}] [expr {100 * $high}]]
    }
    return [expr {$sum - $full}]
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
