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

    # Each accumulator's state, the charge that the noise deck leaves on its summing node,
    # its feedback capacitor, the capacitors that sample a level for it (kT/C), and the
    # capacitors across which that sampled charge divides while it integrates.
    variable accumulators {
        f1 noise_q1_fc cf1 {ca ps1}        {cf1 ca}
        s  noise_q2_fc cf2 {cb1 ps2}       {cf2}
        f2 noise_q3_fc cf3 {cb2 cs ps3}    {cf3 cb2}
    }

    # decisions in a vote, and cycles of the impulse responses
    variable votes 9
    variable cycles 2048
}

# The model's plusargs for this draw: the array and the OTA gains as the model bench takes
# them, then the draw's offsets, comparator and trim steps.
proc calibration::parameters {array trim blocks seed} {
    variable draw_figures
    set result [model::parameters $array $trim $blocks]
    foreach name $draw_figures {
        dict set result $name [dict get $blocks $name]
    }
    set noise [decision_noise $blocks $result]
    foreach name {cmp_noise_white_mv cmp_noise_lowpass_mv cmp_noise_pole} {
        dict set result $name [dict get $noise $name]
    }
    dict set result seed $seed
    return $result
}

# w's response, cycle by cycle, to a unit step of each accumulator state (f1, s, f2) left
# once after its update, from the charge equations of doc/model.md with infinite gain and
# no input. A step of s reaches f2 in the same ph2, and f1 and f2 reach w from the next
# cycle on: the noise on w at the instant the switches open is in w's held noise.
proc calibration::responses {parameters} {
    variable cycles
    foreach name {ca cf1 cb1 cf2 cs cb2 cf3 cf4 cf4r c4a c4b c4c c4d} {
        if {![dict exists $parameters $name] || !([dict get $parameters $name] > 0)} {
            error "no positive capacitor $name for the accumulators' noise"
        }
        set $name [expr {double([dict get $parameters $name])}]
    }
    set result [dict create]
    foreach state {f1 s f2} {
        set f1 0.0
        set s 0.0
        set f2 0.0
        set w 0.0
        set response {}
        for {set n 0} {$n < $cycles} {incr n} {
            set f1_last $f1
            set f2_last $f2

            # ph1: OTA2 integrates Cb1's charge
            set s [expr {$s - $cb1 / $cf2 * $f2_last}]
            if {$n == 0 && $state eq "s"} {
                set s [expr {$s + 1.0}]
            }

            # ph2: OTA1, OTA3 and the summer
            set f1 [expr {$cf1 * $f1_last / ($cf1 + $ca)}]
            set f2 [expr {($cf3 * $f2_last + $cs * $s) / ($cf3 + $cb2)}]
            set w [expr {(($cf4 - $cf4r) * $w + $c4a * $f1_last + $c4b * $f2_last
                + $c4c * $f1 + $c4d * $f2) / $cf4}]
            lappend response $w

            if {$n == 0 && $state eq "f1"} {
                set f1 [expr {$f1 + 1.0}]
            }
            if {$n == 0 && $state eq "f2"} {
                set f2 [expr {$f2 + 1.0}]
            }
        }
        dict set result $state $response
    }
    return $result
}

# Sum of response[n] response[n + lag] over n.
proc calibration::correlation {response lag} {
    set sum 0.0
    foreach value [lrange $response 0 end-$lag] later [lrange $response $lag end] {
        set sum [expr {$sum + $value * $later}]
    }
    return $sum
}

# Variance of the mean of a vote over the variance of one decision, for a noise with
# correlation rho(m) at lag m (rho is the list from lag 1).
proc calibration::vote_share {rho} {
    variable votes
    set sum $votes
    for {set lag 1} {$lag < $votes} {incr lag} {
        set sum [expr {$sum + 2.0 * ($votes - $lag) * [lindex $rho [expr {$lag - 1}]]}]
    }
    return [expr {$sum / $votes ** 2}]
}

# Pole of the first-order noise whose vote mean keeps the variance share of rho, by
# bisection. A noise that the vote averages better than white noise gets a pole of zero.
proc calibration::pole {rho} {
    variable votes
    set target [vote_share $rho]
    set low 0.0
    set high 1.0
    if {$target <= 1.0 / $votes} {
        return 0.0
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set powers {}
        for {set lag 1} {$lag < $votes} {incr lag} {
            lappend powers [expr {$middle ** $lag}]
        }
        if {[vote_share $powers] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# The comparator's decision noise referred to w, in mV rms, an estimate from the draw's noise
# deck in two parts. The white part is new at every decision: the kT/C of the capacitors that
# the summer samples on ph1 (kT from the deck's reference, capacitors in fF from
# parameters), w's noise held in ph2, and the preamplifier's output noise over its gain. The
# preamplifier's noise counts twice in power, because the auto-zero stores one sample of it
# on the output capacitors and the decision reads another.
#
# The low-pass part is the noise that the accumulators keep from cycle to cycle. Each cycle
# leaves a new charge on each summing node, from the deck's charge (the integrating phase)
# and from the kT/C of the capacitors that sample a level for it, and the filter carries it to
# w. Its pole is that of a first-order noise whose mean over a vote has the same variance.
# Returns each term, both parts and their rms sum.
proc calibration::decision_noise {blocks parameters} {
    variable sampled
    variable accumulators
    variable votes
    foreach name {noise_kt_j noise_summer_mv noise_preamp_out_mv preamp_gain
                  noise_q1_fc noise_q2_fc noise_q3_fc} {
        if {![dict exists $blocks $name]} {
            error "no figure $name from the noise deck"
        }
    }
    set kt [dict get $blocks noise_kt_j]
    set gain [dict get $blocks preamp_gain]
    if {!($kt > 0) || !($gain > 1)} {
        error "noise deck: kT $kt J and preamplifier gain $gain must be positive"
    }
    foreach name [concat $sampled cf4 cf1 cf2 cf3 ca cb1 cb2 cs ps1 ps2 ps3] {
        if {![dict exists $parameters $name]} {
            error "no capacitor $name for the decision noise"
        }
    }

    # white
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
    set white [expr {sqrt($ktc ** 2 + $summer ** 2 + $preamp ** 2)}]
    set result [dict create cmp_noise_ktc_mv $ktc cmp_noise_summer_mv $summer \
        cmp_noise_preamp_mv $preamp cmp_noise_white_mv $white]

    # low-pass: each state's new charge a cycle, in mV of that state, carried to w
    set responses [responses $parameters]
    set lowpass 0.0
    set lags [lrepeat [expr {$votes - 1}] 0.0]
    foreach {state figure capacitor samplers sharing} $accumulators {
        set charge [dict get $blocks $figure]
        if {$charge < 0} {
            error "noise deck: negative charge $figure"
        }
        set sampling 0.0
        foreach name $samplers {
            set sampling [expr {$sampling + [dict get $parameters $name]}]
        }
        set share 0.0
        foreach name $sharing {
            set share [expr {$share + [dict get $parameters $name]}]
        }
        set integrating [expr {1e3 * $charge / [dict get $parameters $capacitor]}]
        set sampled_mv [expr {1e3 * sqrt(2 * $kt * $sampling * 1e-15) / ($share * 1e-15)}]
        set step [expr {$integrating ** 2 + $sampled_mv ** 2}]
        set response [dict get $responses $state]
        set power [expr {$step * [correlation $response 0]}]
        dict set result cmp_noise_${state}_mv [expr {sqrt($power)}]
        set lowpass [expr {$lowpass + $power}]
        for {set lag 1} {$lag < $votes} {incr lag} {
            lset lags [expr {$lag - 1}] \
                [expr {[lindex $lags [expr {$lag - 1}]] + $step * [correlation $response $lag]}]
        }
    }
    if {!($lowpass > 0)} {
        error "the accumulators' noise on w is not positive"
    }
    set rho {}
    foreach value $lags {
        lappend rho [expr {$value / $lowpass}]
    }
    dict set result cmp_noise_lowpass_mv [expr {sqrt($lowpass)}]
    dict set result cmp_noise_lag1 [lindex $rho 0]
    dict set result cmp_noise_pole [pole $rho]
    dict set result cmp_noise_mv [expr {sqrt($white ** 2 + $lowpass)}]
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
    puts "decision noise: an estimate from .noise of the filter and the preamplifier held in one phase, and the kT/C sampled"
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
