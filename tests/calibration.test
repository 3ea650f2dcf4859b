# Tests of the comparator's decision noise in tools/calibration.tcl and model/litaf_model.sv
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tools calibration.tcl]

set noise_figures {noise_summer_mv noise_q1_fc noise_q2_fc noise_q3_fc noise_preamp_out_mv
    preamp_gain noise_kt_j}

# 800 fF sampled on ph1 into a CF4 of 200 fF, and the accumulators at 53 fF a unit
set capacitors {
    c4a 100 c4b 100 c4c 100 c4d 100 cf4r 200 ps4 200 cf4 200
    ca 265 cf1 901 cb1 159 cf2 583 cs 477 cb2 212 cf3 848 ps1 0 ps2 0 ps3 0
}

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

proc total {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# white part
test calibration-1.1 {kT/C of 800 fF into 200 fF at 300 K, both sides: 0.4069 mV} {
    near [dict get [noise_case blocks_noise_known.txt] cmp_noise_ktc_mv] 0.40694 1e-4
} 1
test calibration-1.2 {6 mV of preamplifier output noise at a gain of 30 counts twice: 0.2828 mV} {
    near [dict get [noise_case blocks_noise_known.txt] cmp_noise_preamp_mv] 0.28284 1e-4
} 1
test calibration-1.3 {the white terms add in power: 0.5793 mV} {
    set result [noise_case blocks_noise_known.txt]
    list [near [dict get $result cmp_noise_summer_mv] 0.3 1e-9] \
        [near [dict get $result cmp_noise_white_mv] 0.57929 1e-4]
} {1 1}
test calibration-1.4 {a CF4 twice as large halves the kT/C term} {
    set parameters [dict replace $capacitors cf4 400]
    near [dict get [noise_case blocks_noise_known.txt $parameters] cmp_noise_ktc_mv] 0.20347 1e-4
} 1

# accumulators' responses on w
test calibration-2.1 {a step of f1 decays by CF1 / (CF1 + Ca) and reaches w through C4a and C4c} {
    set response [dict get [calibration::responses $capacitors] f1]
    set pole [expr {901.0 / 1166}]
    set first [expr {(100 + 100 * $pole) / 200}]
    list [lindex $response 0] [near [lindex $response 1] $first 1e-12] \
        [near [lindex $response 2] [expr {$first * $pole}] 1e-12] \
        [near [calibration::correlation $response 0] [expr {$first ** 2 / (1 - $pole ** 2)}] 1e-9]
} {0.0 1 1 1}
test calibration-2.2 {at DC a step of s leaves w at CF2 / Cb1 times itself, and one of f2 at -C4d / CF4} {
    set responses [calibration::responses $capacitors]
    list [near [total [dict get $responses s]] [expr {583.0 / 159}] 1e-9] \
        [near [total [dict get $responses f2]] -0.5 1e-9]
} {1 1}
test calibration-2.3 {a step of s reaches w in its own cycle through Cs, and f2 only in the next} {
    set responses [calibration::responses $capacitors]
    list [near [lindex [dict get $responses s] 0] [expr {477.0 / 1060 * 100 / 200}] 1e-12] \
        [lindex [dict get $responses f2] 0]
} {1 0.0}

# low-pass part
test calibration-3.1 {f1's term: 0.05 fC over CF1 and Ca's kT/C over CF1 + Ca, carried to w} {
    set integrating [expr {1e3 * 0.05 / 901}]
    set sampled [expr {1e3 * sqrt(2 * 4.14e-21 * 265e-15) / 1166e-15}]
    set pole [expr {901.0 / 1166}]
    set power [expr {(($integrating ** 2 + $sampled ** 2) * ((100 + 100 * $pole) / 200) ** 2
        / (1 - $pole ** 2))}]
    near [dict get [noise_case blocks_noise_known.txt] cmp_noise_f1_mv] [expr {sqrt($power)}] 1e-9
} 1
test calibration-3.2 {a stray on Ca's switched plate samples more kT/C} {
    set more [dict get [noise_case blocks_noise_known.txt [dict replace $capacitors ps1 100]] cmp_noise_f1_mv]
    expr {$more > [dict get [noise_case blocks_noise_known.txt] cmp_noise_f1_mv]}
} 1
test calibration-3.3 {the states add in power into the low-pass part, and both parts into the total} {
    set result [noise_case blocks_noise_known.txt]
    dict with result {}
    list [near $cmp_noise_lowpass_mv [expr {sqrt($cmp_noise_f1_mv ** 2 + $cmp_noise_s_mv ** 2
        + $cmp_noise_f2_mv ** 2)}] 1e-12] \
        [near $cmp_noise_mv [expr {sqrt($cmp_noise_white_mv ** 2 + $cmp_noise_lowpass_mv ** 2)}] 1e-12]
} {1 1}
test calibration-3.4 {twice the charge of s gives more than its kT/C alone, but less than twice the term} {
    set base [dict get [noise_case blocks_noise_known.txt] cmp_noise_s_mv]
    set blocks [deck::check_log [deck::read_file [file join $cases blocks_noise_known.txt]] $noise_figures]
    set doubled [dict get [calibration::decision_noise [dict replace $blocks noise_q2_fc 0.08] $capacitors] cmp_noise_s_mv]
    expr {$doubled > $base && $doubled < 2 * $base}
} 1

# pole
test calibration-4.1 {the pole of a first-order correlation comes back, and white noise gets zero} {
    set rho {}
    for {set lag 1} {$lag < 9} {incr lag} {
        lappend rho [expr {0.6 ** $lag}]
    }
    list [near [calibration::pole $rho] 0.6 1e-9] [calibration::pole [lrepeat 8 0.0]]
} {1 0.0}
test calibration-4.2 {a vote of 9 white decisions keeps a ninth of the variance} {
    near [calibration::vote_share [lrepeat 8 0.0]] [expr {1.0 / 9}] 1e-12
} 1
test calibration-4.3 {a correlation that turns negative within the vote gets a lower pole than its first lag} {
    set rho {0.8 0.5 0.1 -0.3 -0.5 -0.5 -0.3 0.0}
    set pole [calibration::pole $rho]
    expr {$pole > 0.3 && $pole < 0.8}
} 1

# failures
test calibration-5.1 {a zero preamplifier gain fails} {
    lindex [noise_case blocks_noise_no_gain.txt] 0
} failed
test calibration-5.2 {a log without kT fails and names it} {
    lassign [noise_case blocks_noise_no_kt.txt] verdict message
    list $verdict [string match {*no figure noise_kt_j} $message]
} {failed 1}
test calibration-5.3 {a figure with a unit after it fails} {
    lindex [noise_case blocks_noise_garbled.txt] 0
} failed
test calibration-5.4 {a missing capacitor of the summer or of an accumulator fails} {
    list [lindex [noise_case blocks_noise_known.txt [dict remove $capacitors c4b]] 0] \
        [lindex [noise_case blocks_noise_known.txt [dict remove $capacitors cb1]] 0]
} {failed failed}
test calibration-5.5 {a log without the charge on OTA2 fails and names it} {
    lassign [noise_case blocks_noise_no_q2.txt] verdict message
    list $verdict [string match {*no figure noise_q2_fc} $message]
} {failed 1}
test calibration-5.6 {a charge with a unit glued to it fails} {
    lindex [noise_case blocks_noise_q_garbled.txt] 0
} failed
test calibration-5.7 {a negative charge fails} {
    lindex [noise_case blocks_noise_negative_q.txt] 0
} failed
test calibration-5.8 {the draw's noise deck must print the three charges} {
    lsearch -all -inline [lindex [dict get $blocks::decks noise] 1] noise_q*
} {noise_q1_fc noise_q2_fc noise_q3_fc}

# the model's low-pass noise
set folder [file join $root build tests calibration]
file mkdir $folder

proc lowpass_run {arguments} {
    global root folder
    set output [model::simulate noise_check [list [file join $root model noise_check.sv]] \
        $arguments $folder "the noise check"]
    deck::figures $output {lowpass_rms_mv lowpass_lag1}
}

test calibration-6.1 {the model's low-pass noise keeps the rms and the pole it is given} {
    set result [lowpass_run {+cmp_noise_lowpass_mv=0.27 +cmp_noise_pole=0.67 +seed=3 +cycles=20000}]
    list [near [dict get $result lowpass_rms_mv] 0.27 [expr {0.05 * 0.27}]] \
        [near [dict get $result lowpass_lag1] 0.67 0.03]
} {1 1}
test calibration-6.2 {a pole of zero makes it white, and a pole near one slow} {
    set white [lowpass_run {+cmp_noise_lowpass_mv=0.5 +cmp_noise_pole=0 +seed=4 +cycles=20000}]
    set slow [lowpass_run {+cmp_noise_lowpass_mv=0.5 +cmp_noise_pole=0.95 +seed=4 +cycles=20000}]
    list [near [dict get $white lowpass_rms_mv] 0.5 0.025] \
        [near [dict get $white lowpass_lag1] 0.0 0.03] [near [dict get $slow lowpass_lag1] 0.95 0.03]
} {1 1 1}
test calibration-6.3 {a pole of one stops the model} -body {
    lowpass_run {+cmp_noise_lowpass_mv=0.27 +cmp_noise_pole=1}
} -returnCodes error -match glob -result {*cmp_noise_pole = 1 is out of range*}
