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

    # capacitors sampled on ph1 and dumped into CF4 on ph2
    variable sampled {c4a c4b c4c c4d cf4r ps4}
}

# The model's plusargs for this draw: the array and the OTA gains as the model bench takes
# them, then the draw's offsets, comparator and trim steps.
proc calibration::parameters {array trim blocks seed} {
    variable draw_figures
    set result [model::parameters $array $trim $blocks]
    foreach name $draw_figures {
        dict set result $name [dict get $blocks $name]
    }
    dict set result cmp_noise_mv [dict get [decision_noise $blocks $result] cmp_noise_mv]
    dict set result seed $seed
    return $result
}

# The comparator's decision noise referred to w, in mV rms, an estimate from the draw's noise
# deck: the kT/C of the capacitors that the summer samples on ph1 (kT from the deck's
# reference, capacitors in fF from parameters), w's noise held in ph2, and the preamplifier's
# output noise over its gain. The preamplifier's noise counts twice in power, because the
# auto-zero stores one sample of it on the output capacitors and the decision reads another.
# Returns each term and their rms sum.
proc calibration::decision_noise {blocks parameters} {
    variable sampled
    foreach name {noise_kt_j noise_summer_mv noise_preamp_out_mv preamp_gain} {
        if {![dict exists $blocks $name]} {
            error "no figure $name from the noise deck"
        }
    }
    set kt [dict get $blocks noise_kt_j]
    set gain [dict get $blocks preamp_gain]
    if {!($kt > 0) || !($gain > 1)} {
        error "noise deck: kT $kt J and preamplifier gain $gain must be positive"
    }
    set capacitance 0.0
    foreach name $sampled {
        set capacitance [expr {$capacitance + [dict get $parameters $name]}]
    }
    set feedback [dict get $parameters cf4]
    if {!($capacitance > 0) || !($feedback > 0)} {
        error "sampled capacitance $capacitance fF and CF4 $feedback fF must be positive"
    }
    set ktc [expr {1e3 * sqrt(2 * $kt * $capacitance * 1e-15) / ($feedback * 1e-15)}]
    set summer [dict get $blocks noise_summer_mv]
    set preamp [expr {sqrt(2) * [dict get $blocks noise_preamp_out_mv] / $gain}]
    if {$summer < 0 || $preamp < 0} {
        error "noise deck: negative noise"
    }
    set total [expr {sqrt($ktc ** 2 + $summer ** 2 + $preamp ** 2)}]
    dict create cmp_noise_ktc_mv $ktc cmp_noise_summer_mv $summer cmp_noise_preamp_mv $preamp \
        cmp_noise_mv $total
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
    puts "decision noise: an estimate from .noise of the summer and the preamplifier and the kT/C sampled on ph1"
    dict for {name value} [decision_noise $blocks $parameters] {
        puts [format "%s = %.4g" $name $value]
    }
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
