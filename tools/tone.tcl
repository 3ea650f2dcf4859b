#!/usr/bin/env tclsh
# Tone gain, phase and distortion from a filter's clock-rate input and output samples

package require math::linearalgebra
source [file join [file dirname [info script]] table.tcl]

namespace eval tone {
    variable columns {idx tin vin tout vout ftone}
    variable max_harmonic 9
}

# Reads a record written by a bench: the input pins and the held output, each with its
# own sample times, and the tone frequency on every line.
proc tone::read_record {path} {
    variable columns
    lassign [table::read $path $columns] header rows

    set record [dict create tin {} vin {} tout {} vout {}]
    set frequency [lindex $rows 0 5]
    foreach row $rows {
        lassign $row index tin vin tout vout ftone
        if {$ftone != $frequency} {
            error "tone frequency changes within the record ($frequency, then $ftone)"
        }
        dict lappend record tin $tin
        dict lappend record vin $vin
        dict lappend record tout $tout
        dict lappend record vout $vout
    }
    if {!($frequency > 0)} {
        error "tone frequency must be positive, found $frequency"
    }
    dict set record ftone [expr {double($frequency)}]
    table::check_increasing $rows 1 tin
    table::check_increasing $rows 3 tout
    return $record
}

# Least-squares fit of dc + sum over k of A_k cos(k w t + phi_k), k = 1..harmonics.
# Returns a list of {amplitude phase_rad} for k = 1..harmonics.
proc tone::fit {times values frequency harmonics} {
    set pi [expr {acos(-1)}]
    set design {}
    foreach t $times {
        set basis [list 1.0]
        for {set k 1} {$k <= $harmonics} {incr k} {
            set angle [expr {2 * $pi * $k * $frequency * $t}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        lappend design $basis
    }

    # One SVD gives both the rank check and the fit, x = V S^-1 U^T v. A rank-deficient
    # record cannot tell the harmonics apart.
    lassign [math::linearalgebra::determineSVD $design] left singular right
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    if {!($largest > 0) || $smallest < 1e-9 * $largest} {
        error "the fit is singular: the record cannot tell the harmonics apart"
    }
    set scaled {}
    foreach projection [math::linearalgebra::matmul [math::linearalgebra::transpose $left] $values] \
            value $singular {
        lappend scaled [expr {$projection / $value}]
    }
    set solution [math::linearalgebra::matmul $right $scaled]

    set result {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set a [lindex $solution [expr {2 * $k - 1}]]
        set b [lindex $solution [expr {2 * $k}]]
        lappend result [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}]]
    }
    return $result
}

# Harmonics that stay below half the sample rate, at most max_harmonic.
proc tone::harmonic_count {times frequency} {
    variable max_harmonic
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set rate [expr {([llength $times] - 1) / $span}]
    set count [expr {int(ceil($rate / (2.0 * $frequency) - 1e-6)) - 1}]
    return [expr {min($count, $max_harmonic)}]
}

proc tone::analyse {record} {
    set pi [expr {acos(-1)}]
    set frequency [dict get $record ftone]
    set tin [dict get $record tin]
    set tout [dict get $record tout]
    if {[llength $tin] < 4} {
        error "record too short: [llength $tin] samples"
    }
    foreach times [list $tin $tout] {
        set cycles [expr {([lindex $times end] - [lindex $times 0]) * $frequency}]
        if {$cycles < 1.0} {
            error "record spans [format %.2f $cycles] tone periods, at least one is needed"
        }
    }
    set harmonics [expr {min([harmonic_count $tin $frequency], [harmonic_count $tout $frequency])}]
    if {$harmonics < 1} {
        error "tone at $frequency Hz is above half the sample rate"
    }
    set samples [llength $tin]
    if {$samples < 2 * (2 * $harmonics + 1)} {
        set harmonics [expr {max(1, ($samples / 2 - 1) / 2)}]
    }

    set input [fit $tin [dict get $record vin] $frequency 1]
    set output [fit $tout [dict get $record vout] $frequency $harmonics]
    lassign [lindex $input 0] amplitude_in phase_in
    lassign [lindex $output 0] amplitude_out phase_out
    if {!($amplitude_in > 0) || !($amplitude_out > 0)} {
        error "no tone at $frequency Hz in the record"
    }

    set gain_db [expr {20 * log10($amplitude_out / $amplitude_in)}]
    set phase [expr {($phase_out - $phase_in) * 180 / $pi}]
    set phase [expr {$phase - 360 * round($phase / 360.0)}]
    set result [dict create gain_db $gain_db atten_db [expr {-$gain_db}] phase_deg $phase \
        amplitude_in $amplitude_in amplitude_out $amplitude_out harmonics $harmonics]
    if {$harmonics >= 2} {
        set power 0.0
        foreach harmonic [lrange $output 1 end] {
            set power [expr {$power + [lindex $harmonic 0] ** 2}]
        }
        dict set result thd_db [expr {10 * log10(max($power, 1e-30) / $amplitude_out ** 2)}]
    }
    return $result
}

proc tone::main {arguments} {
    set record_path ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set record_path [file join $::env(SIGNOFF_DIR) samples.txt]
    }
    set figures {gain_db}
    foreach {option value} $arguments {
        switch -- $option {
            --record { set record_path $value }
            --figures { set figures [split $value ,] }
            default { error "unknown option '$option'" }
        }
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs: --record PATH --figures NAME,NAME"
    }
    if {$record_path eq ""} {
        error "no record: give --record or set SIGNOFF_DIR"
    }
    set result [analyse [read_record $record_path]]
    foreach figure $figures {
        if {![dict exists $result $figure]} {
            error "figure '$figure' is not available from this record"
        }
        puts [format "%s = %.6g" $figure [dict get $result $figure]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tone::main $::argv} message]} {
        puts stderr "tone: $message"
        exit 1
    }
}
