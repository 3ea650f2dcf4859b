#!/usr/bin/env tclsh
# In-band output noise estimate and SNR against a 1 Vpp differential tone

# ngspice has no periodic noise analysis, so this is an estimate: the integrated
# output noise of the filter held in its integrating phase (all four OTAs and the
# phase-2 switches, from .noise) plus the kT/C sampled on phase 1, all folded into
# half the clock rate, of which the 200 kHz band takes 2 * 200 kHz / 4 MHz.
source [file join [file dirname [info script]] table.tcl]

namespace eval noise {
    variable unit_f 53.0e-15
    variable feedback_units 4
    # input-referred samples: Ca and Cb2 take the input on phase 1
    variable input_units {5 4}
    # charge into the summer: f1 and f2 held for the delayed caps, and CF4' taking w
    variable summer_units {2 2 4}
    variable band_share [expr {2 * 200e3 / 4e6}]
    variable signal_rms [expr {0.5 / sqrt(2)}]
}

proc noise::read_record {path} {
    lassign [table::read $path {idx output_rms_v reference_rms_v reference_c_f}] header rows
    if {[llength $rows] != 1} {
        error "expected one line of values in $path"
    }
    lassign [lindex $rows 0] index output reference capacitance
    if {!($reference > 0) || !($capacitance > 0) || $output < 0} {
        error "noise figures must be positive"
    }
    return [list $output [expr {$reference ** 2 * $capacitance}]]
}

# Returns a dict of the estimate from the integrated output noise (V rms) and kT (J).
proc noise::estimate {output_rms kt} {
    variable unit_f
    variable feedback_units
    variable input_units
    variable summer_units
    variable band_share
    variable signal_rms
    set per_side 0.0
    foreach units $input_units {
        set per_side [expr {$per_side + $kt / ($units * $unit_f)}]
    }
    set feedback [expr {$feedback_units * $unit_f}]
    foreach units $summer_units {
        set per_side [expr {$per_side + $kt * $units * $unit_f / $feedback ** 2}]
    }
    set sampled [expr {2 * $per_side}]
    set total [expr {$output_rms ** 2 + $sampled}]
    set inband [expr {sqrt($total * $band_share)}]
    dict create noise_held_uv [expr {$output_rms * 1e6}] noise_ktc_uv [expr {sqrt($sampled) * 1e6}] \
        noise_inband_uv [expr {$inband * 1e6}] snr_db [expr {20 * log10($signal_rms / $inband)}]
}

proc noise::main {arguments} {
    set record ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set record [file join $::env(SIGNOFF_DIR) noise.txt]
    }
    foreach {option value} $arguments {
        switch -- $option {
            --record { set record $value }
            default { error "unknown option '$option'" }
        }
    }
    lassign [read_record $record] output kt
    puts "estimate: ngspice has no periodic noise analysis; held-phase .noise plus sampled kT/C"
    dict for {figure value} [estimate $output $kt] {
        puts [format "%s = %.5g" $figure $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main $::argv} message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
