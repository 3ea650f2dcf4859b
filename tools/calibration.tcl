#!/usr/bin/env tclsh
# Calibration bench: one mismatch draw's blocks on transistors, then the model with the
# sequencer's RTL through a power-up calibration

source [file join [file dirname [info script]] model.tcl]

namespace eval calibration {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable figures {
        code cycles offset_before_mv offset_after_mv offset_before_signed_mv offset_after_signed_mv
    }
    variable draw_figures {
        ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv
        cmp_offset_mv
        trim_step0_mv trim_step1_mv trim_step2_mv trim_step3_mv trim_step4_mv trim_step5_mv
        half_step_mv
    }

    # Decision noise of the comparator referred to w, in mV rms. ngspice's devices are silent
    # in a transient, so no block run gives it. We take 0.6 mV a decision, the figure the
    # plan's review used against the vote, which is well above the auto-zero capacitors'
    # kT/C (about 0.01 mV at w).
    variable comparator_noise_mv 0.6
}

# The model's plusargs for this draw: the array and the OTA gains as the model bench takes
# them, then the draw's offsets, comparator and trim steps.
proc calibration::parameters {array trim blocks seed} {
    variable draw_figures
    set result [model::parameters $array $trim $blocks]
    foreach name $draw_figures {
        dict set result $name [dict get $blocks $name]
    }
    variable comparator_noise_mv
    dict set result cmp_noise_mv $comparator_noise_mv
    dict set result seed $seed
    return $result
}

# Runs the model, the sequencer and the calibration top in folder with the parameters, and
# returns their figures.
proc calibration::simulate {parameters folder} {
    variable root
    variable figures
    set sources [list [file join $root rtl litaf_cal.sv] [file join $root model calibrate.sv]]
    set output [model::simulate calibrate $sources [model::plusargs $parameters] $folder \
        "the calibration run"]
    return [deck::figures $output $figures]
}

proc calibration::main {} {
    global env
    set netlist [deck::setting SIGNOFF_NETLIST]
    set folder [deck::setting SIGNOFF_DIR]

    # the draw's seed, or the first one at a corner without mismatch
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        set seed $env(SIGNOFF_SEED)
    }

    set blocks [blocks::draw $folder]
    set parameters [parameters [model::array_parameters $netlist] \
        [model::trim_capacitance $netlist] $blocks $seed]
    puts "model parameters: [model::plusargs $parameters]"
    set result [simulate $parameters $folder]
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {calibration::main} message]} {
        puts stderr "calibration: $message"
        exit 1
    }
}
