# Tests of the comparator's decision noise in tools/calibration.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tools calibration.tcl]

set noise_figures {noise_summer_mv noise_preamp_out_mv preamp_gain noise_kt_j}

# 800 fF sampled on ph1 into a CF4 of 200 fF
set capacitors {c4a 100 c4b 100 c4c 100 c4d 100 cf4r 200 ps4 200 cf4 200}

proc noise_case {name {parameters ""}} {
    global cases noise_figures capacitors
    if {$parameters eq ""} {
        set parameters $capacitors
    }
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    if {[catch {calibration::decision_noise [deck::check_log $text $noise_figures] $parameters} result]} {
        return [list failed $result]
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test calibration-1.1 {kT/C of 800 fF into 200 fF at 300 K, both sides: 0.4069 mV} {
    near [dict get [noise_case blocks_noise_known.txt] cmp_noise_ktc_mv] 0.40694 1e-4
} 1
test calibration-1.2 {6 mV of preamplifier output noise at a gain of 30 counts twice: 0.2828 mV} {
    near [dict get [noise_case blocks_noise_known.txt] cmp_noise_preamp_mv] 0.28284 1e-4
} 1
test calibration-1.3 {the terms add in power: 0.5793 mV} {
    set result [noise_case blocks_noise_known.txt]
    list [near [dict get $result cmp_noise_summer_mv] 0.3 1e-9] [near [dict get $result cmp_noise_mv] 0.57929 1e-4]
} {1 1}
test calibration-1.4 {a CF4 twice as large halves the kT/C term} {
    set parameters [dict replace $capacitors cf4 400]
    near [dict get [noise_case blocks_noise_known.txt $parameters] cmp_noise_ktc_mv] 0.20347 1e-4
} 1
test calibration-2.1 {a zero preamplifier gain fails} {
    lindex [noise_case blocks_noise_no_gain.txt] 0
} failed
test calibration-2.2 {a log without kT fails and names it} {
    lassign [noise_case blocks_noise_no_kt.txt] verdict message
    list $verdict [string match {*no figure noise_kt_j} $message]
} {failed 1}
test calibration-2.3 {a figure with a unit after it fails} {
    lindex [noise_case blocks_noise_garbled.txt] 0
} failed
test calibration-2.4 {a missing capacitor fails} {
    lindex [noise_case blocks_noise_known.txt {c4a 100 cf4 200}] 0
} failed
