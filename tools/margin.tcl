#!/usr/bin/env tclsh
# Phase margins from Tian-probe loop records (voltage and current injection)

source [file join [file dirname [info script]] table.tcl]

namespace eval margin {
    variable columns {frequency va_re va_im vb_re vb_im ip_re ip_im}
}

proc margin::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc margin::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc margin::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Loop gain from one probe: va, vb are the amplifier- and network-side voltages of the
# voltage-injection run (unit injection), ip the probe source current of the
# current-injection run. Tv = -va/vb, Ti = (1 + ip)/(-ip), T = (Tv Ti - 1)/(Tv + Ti + 2).
proc margin::loop_gain {va vb ip} {
    set tv [divide [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
    set ti [divide [add {1 0} $ip] [list [expr {-[lindex $ip 0]}] [expr {-[lindex $ip 1]}]]]
    set numerator [add [multiply $tv $ti] {-1 0}]
    set denominator [add [add $tv $ti] {2 0}]
    divide $numerator $denominator
}

proc margin::read_loop {path} {
    variable columns
    if {[catch {table::read $path $columns} result]} {
        error "[file tail $path] $result"
    }
    lassign $result header rows
    if {[llength $rows] < 2} {
        error "[file tail $path] holds no sweep"
    }
    if {[catch {table::check_increasing $rows 0 frequency} result]} {
        error "[file tail $path] $result"
    }
    set points {}
    foreach row $rows {
        lassign $row frequency va_re va_im vb_re vb_im ip_re ip_im
        lappend points [list $frequency [loop_gain [list $va_re $va_im] [list $vb_re $vb_im] [list $ip_re $ip_im]]]
    }
    return $points
}

# Phase margin at the first fall of |T| through 1, with the phase unwrapped from the
# lowest frequency and both interpolated on a log frequency axis.
proc margin::phase_margin {points name} {
    set pi [expr {acos(-1)}]
    set previous {}
    foreach point $points {
        lassign $point frequency gain
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous eq ""} {
            if {!($magnitude > 1)} {
                error "$name: loop gain is below 1 at the lowest frequency"
            }
            if {abs($phase) > 150} {
                error "$name: the loop is not negative feedback at the lowest frequency"
            }
        } else {
            lassign $previous last_frequency last_magnitude last_phase
            set phase [expr {$phase - 360 * round(($phase - $last_phase) / 360.0)}]
            if {$last_magnitude >= 1 && $magnitude < 1} {
                set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set crossing [expr {$last_phase + $share * ($phase - $last_phase)}]
                set unity [expr {exp(log($last_frequency) + $share * (log($frequency) - log($last_frequency)))}]
                return [list [expr {180 + $crossing}] $unity]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "$name: loop gain does not fall through 1 within the sweep"
}

proc margin::main {arguments} {
    set directory ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    }
    set expect 0
    if {[llength $arguments] % 2} {
        error "options come in pairs: --dir PATH --expect N"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --dir { set directory $value }
            --expect { set expect $value }
            default { error "unknown option '$option'" }
        }
    }
    if {$directory eq "" || ![file isdirectory $directory]} {
        error "no folder of loop records: give --dir or set SIGNOFF_DIR"
    }
    if {![string is integer -strict $expect] || $expect < 1} {
        error "--expect needs the number of loop records"
    }
    set files [lsort [glob -nocomplain -directory $directory loop_*.txt]]
    if {[llength $files] != $expect} {
        error "expected $expect loop records, found [llength $files]"
    }
    set worst [dict create]
    foreach path $files {
        if {![regexp {^loop_(dm|cm)_(\w+)\.txt$} [file tail $path] -> mode name]} {
            error "cannot tell the mode of [file tail $path]"
        }
        lassign [phase_margin [read_loop $path] [file tail $path]] margin unity
        puts [format "pm_%s_%s_deg = %.4g" $mode $name $margin]
        puts [format "ugf_%s_%s_mhz = %.4g" $mode $name [expr {$unity / 1e6}]]
        if {![dict exists $worst $mode] || $margin < [dict get $worst $mode]} {
            dict set worst $mode $margin
        }
    }
    foreach mode {dm cm} {
        if {![dict exists $worst $mode]} {
            error "no $mode loop record"
        }
        puts [format "pm_%s_deg = %.4g" $mode [dict get $worst $mode]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {margin::main $::argv} message]} {
        puts stderr "margin: $message"
        exit 1
    }
}
