# Tests of the SystemVerilog model (model/litaf_model.sv) and its sweep, in Icarus
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set folder [file join $root build tests model]
file mkdir $folder

# unit counts, no parasitic and no gain error
set ideal {
    ca 5 cf1 17 cb1 3 cf2 11 cs 9 cb2 4 cf3 16 cf4 4 cf4r 4 c4a 2 c4b 2 c4c 2 c4d 2
    p1 0 p2 0 p3 0 p4 0 ps1 0 ps2 0 ps3 0 ps4 0
    ota1_gain 1e30 ota2_gain 1e30 ota3_gain 1e30 ota4_gain 1e30
}

# every capacitor, stray and gain different, so that a swapped one shows
set uneven {
    ca 270 cf1 910 cb1 160 cf2 580 cs 480 cb2 215 cf3 850 cf4 210 cf4r 214
    c4a 105 c4b 107 c4c 106 c4d 108 p1 300 p2 350 p3 400 p4 500 ps1 90 ps2 60 ps3 170 ps4 250
    ota1_gain 500 ota2_gain 700 ota3_gain 900 ota4_gain 1100
}

# Gain in dB at one frequency from the charge equations of doc/model.md, solved in z for the
# phasors of f1, s, f2 and w with a unit input: the sweep's answer without its time steps.
proc reference_db {parameters frequency} {
    set ps1w 0.0
    set ps1f 0.0
    dict with parameters {}
    set angle [expr {-2 * acos(-1) * $frequency / 4e6}]
    set delay [list [expr {cos($angle)}] [expr {sin($angle)}]]
    set a1 [expr {double($ota1_gain)}]
    set a2 [expr {double($ota2_gain)}]
    set a3 [expr {double($ota3_gain)}]
    set a4 [expr {double($ota4_gain)}]
    set n1 [expr {$cf1 + $ca + $p1 + $ps1}]
    set n2 [expr {$cf2 + $cb1 + $p2 + $ps2}]
    set n3 [expr {$cf3 + $cb2 + $cs + $p3 + $ps3}]
    set n4 [expr {$cf4 + $c4a + $c4b + $c4c + $c4d + $cf4r + $p4 + $ps4}]

    # each row: this sample's terms less the last sample's terms times the delay
    set rows [list \
        [list [term [expr {-$n1 / $a1 - $cf1 - $ca}] [expr {-($cf1 + $p1) / $a1 - $cf1 - $ps1f}] $delay] \
            {0 0} {0 0} [term 0 $ps1w $delay] [list [expr {-$ca}] 0]] \
        [list {0 0} [term [expr {-$n2 / $a2 - $cf2}] [expr {-($cf2 + $p2) / $a2 - $cf2}] $delay] \
            [term 0 $cb1 $delay] {0 0} {0 0}] \
        [list {0 0} [list $cs 0] [term [expr {-$n3 / $a3 - $cf3 - $cb2}] \
            [expr {-($cf3 + $p3) / $a3 - $cf3}] $delay] {0 0} [list $cb2 0]] \
        [list [term $c4c [expr {-$c4a}] $delay] {0 0} [term $c4d [expr {-$c4b}] $delay] \
            [term [expr {-$n4 / $a4 - $cf4}] [expr {-($cf4 + $p4) / $a4 - $cf4 + $cf4r}] $delay] {0 0}]]
    set w [lindex [solve $rows] 3]
    return [expr {10 * log10([lindex $w 0] ** 2 + [lindex $w 1] ** 2)}]
}

# now - last * delay, as a complex pair
proc term {now last delay} {
    lassign $delay re im
    list [expr {$now - $last * $re}] [expr {-$last * $im}]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc divide {a b} {
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    multiply $a [list [expr {$br / $scale}] [expr {-$bi / $scale}]]
}

# Gaussian elimination on an augmented complex matrix, pivoting on the largest entry
proc solve {rows} {
    set size [llength $rows]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best 0
        for {set row $column} {$row < $size} {incr row} {
            lassign [lindex $rows $row $column] re im
            if {hypot($re, $im) > $best} {
                set best [expr {hypot($re, $im)}]
                set pivot $row
            }
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [divide [lindex $rows $row $column] [lindex $rows $column $column]]
            for {set k $column} {$k <= $size} {incr k} {
                lassign [lindex $rows $row $k] re im
                lassign [multiply $factor [lindex $rows $column $k]] pr pi
                lset rows $row $k [list [expr {$re - $pr}] [expr {$im - $pi}]]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [divide [lindex $rows $row $size] [lindex $rows $row $row]]
    }
    return $result
}

test sweep-0.1 {the reference solution gives the plan's 200 kHz gain for ideal units} {
    near [reference_db $ideal 200e3] -0.125757 1e-6
} 1

set ideal_figures [model::sweep $ideal $folder]
set uneven_figures [model::sweep $uneven $folder]

test sweep-1.1 {ideal units: 0.275 dB of ripple up to 200 kHz} {
    near [dict get $ideal_figures ripple_db] 0.275029 0.0005
} 1
test sweep-1.2 {ideal units: at least 40.85 dB from 600 kHz to 2 MHz} {
    near [dict get $ideal_figures stop_min_db] 40.846 0.005
} 1
test sweep-1.3 {ideal units: -0.126 dB at 200 kHz, -0.272 dB at 100 kHz, 0 dB at DC} {
    list [near [dict get $ideal_figures gain_200k_db] -0.125757 0.0005] \
        [near [dict get $ideal_figures gain_100k_db] -0.271970 0.0005] \
        [near [dict get $ideal_figures dc_gain_db] 0.0 1e-6]
} {1 1 1}
test sweep-2.1 {uneven capacitors, strays and gains: DC, 100 kHz and 200 kHz as the charge equations give} {
    set result {}
    foreach {figure frequency} {dc_gain_db 0 gain_100k_db 100e3 gain_200k_db 200e3} {
        lappend result [near [dict get $uneven_figures $figure] [reference_db $uneven $frequency] 2e-6]
    }
    set result
} {1 1 1}
test sweep-2.3 {uneven capacitors, strays and gains: 600 kHz and 1 MHz as the charge equations give} {
    set result {}
    foreach {figure frequency} {gain_600k_db 600e3 gain_1m_db 1e6} {
        lappend result [near [dict get $uneven_figures $figure] [reference_db $uneven $frequency] 2e-6]
    }
    set result
} {1 1}
test sweep-2.4 {ideal units: 40.846 dB at 600 kHz and 41.082 dB at 1 MHz} {
    list [near [dict get $ideal_figures gain_600k_db] -40.846092 0.0005] \
        [near [dict get $ideal_figures gain_1m_db] -41.082143 0.0005]
} {1 1}
# Ca's top plate facing the summer's input plates, far larger than drawn so that a swapped
# sign or a missing term shows
set facing [dict merge $uneven {ps1w 20 ps1f 15}]
set facing_figures [model::sweep $facing $folder]
test sweep-2.5 {ps1w and ps1f: 600 kHz and 1 MHz as the charge equations give} {
    set result {}
    foreach {figure frequency} {gain_600k_db 600e3 gain_1m_db 1e6 gain_100k_db 100e3} {
        lappend result [near [dict get $facing_figures $figure] [reference_db $facing $frequency] 2e-6]
    }
    set result
} {1 1 1}
test sweep-2.6 {the facing plates move the 600 kHz gain, so the terms are not dropped} {
    expr {abs([dict get $facing_figures gain_600k_db] - [dict get $uneven_figures gain_600k_db]) > 0.1}
} 1
test sweep-2.7 {ps1w and ps1f together above ps1 fail} -body {
    model::sweep [dict merge $uneven {ps1w 60 ps1f 40}] $folder
} -returnCodes error -match glob -result {*ps1 less ps1w and ps1f*out of range*}
test sweep-2.8 {a negative ps1f fails} -body {
    model::sweep [dict merge $uneven {ps1f -1}] $folder
} -returnCodes error -match glob -result {*ps1f = -1 is out of range*}
test sweep-2.2 {finite gain and strays lower the 200 kHz gain} {
    expr {[dict get $uneven_figures gain_200k_db] < [dict get $ideal_figures gain_200k_db] - 0.05}
} 1
test sweep-3.1 {a summer that keeps 3.8 times its last output never settles, and fails} -body {
    model::sweep [dict replace $uneven cf4r 1000] $folder
} -returnCodes error -match glob -result {the model sweep failed*has not decayed*}
test sweep-3.2 {a garbled parameter fails} -body {
    exec vvp -n [file join $folder sweep.vvp] +cf1=17x 2>@1
} -returnCodes error -match glob -result {*+cf1=17x is not a number*}
test sweep-3.3 {a gain of zero fails} -body {
    model::sweep [dict replace $ideal ota4_gain 0] $folder
} -returnCodes error -match glob -result {the model sweep failed*out of range*}

# the curve file as lines of frequency and gain
proc read_curve {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        dict set result {*}$line
    }
    list [lindex $lines 0] $result
}

set curve_path [file join $folder response.txt]
set curve_figures [model::sweep $uneven $folder $curve_path]
lassign [read_curve $curve_path] curve_header curve

test sweep-4.1 {the curve runs from DC to 2 MHz on a 1 kHz grid under its header} {
    list $curve_header [dict size $curve] [lindex [dict keys $curve] 0] [lindex [dict keys $curve] end]
} {{# frequency_hz gain_db} 2001 0 2000000}
test sweep-4.2 {the curve holds the printed gain at DC, 100 kHz and 200 kHz} {
    list [expr {[dict get $curve 0] eq [dict get $curve_figures dc_gain_db]}] \
        [expr {[dict get $curve 100000] eq [dict get $curve_figures gain_100k_db]}] \
        [expr {[dict get $curve 200000] eq [dict get $curve_figures gain_200k_db]}]
} {1 1 1}
test sweep-4.3 {the curve's least attenuation from 600 kHz is within 0.05 dB above the refined one} {
    set peak -1e9
    dict for {frequency gain} $curve {
        if {$frequency >= 600e3} {
            set peak [expr {max($peak, $gain)}]
        }
    }
    set attenuation [expr {[dict get $curve 0] - $peak}]
    set least [dict get $curve_figures stop_min_db]
    expr {$attenuation >= $least - 1e-6 && $attenuation <= $least + 0.05}
} 1
test sweep-4.4 {the figures are the same with and without the curve} {
    expr {$curve_figures eq $uneven_figures}
} 1
test sweep-4.5 {a curve that cannot be written fails} -body {
    model::sweep $ideal $folder [file join $folder no_such_folder response.txt]
} -returnCodes error -match glob -result {the model sweep failed*cannot write*}

# The check bench: steady input, code and calibration level; returns its figures.
exec iverilog -g2012 -I [file join $root model] -o [file join $folder check.vvp] [file join $root model litaf_model.sv] \
    [file join $root model check.sv] 2>@1
proc check {parameters} {
    global folder
    set output [exec vvp -n [file join $folder check.vvp] {*}[model::plusargs $parameters] 2>@1]
    deck::figures $output {start_w_mv w_mv cmp_ones}
}

set nominal [dict merge $ideal {
    ca 265 cf1 901 cb1 159 cf2 583 cs 477 cb2 212 cf3 848 cf4 212 cf4r 212
    c4a 106 c4b 106 c4c 106 c4d 106 p1 50 p2 60 p3 70 p4 80 ps1 90 ps2 62 ps3 168 ps4 249
    code 31 half 1
}]

test check-1.1 {code 31 with the half step gives no shift} {
    near [dict get [check $nominal] w_mv] 0.0 1e-9
} 1
test check-1.2 {codes 0 and 63 are 31.5 steps either side} {
    list [near [dict get [check [dict replace $nominal code 0 half 0]] w_mv] -47.25 1e-6] \
        [near [dict get [check [dict replace $nominal code 63 half 0]] w_mv] 47.25 1e-6]
} {1 1}
test check-1.3 {uneven steps at a finite gain: codes 0 to 63 span their sum exactly} {
    set steps {trim_step0_mv 1.4 trim_step1_mv 3.1 trim_step2_mv 5.9 trim_step3_mv 12.2
        trim_step4_mv 23.8 trim_step5_mv 48.1 ota1_gain 1000 ota2_gain 1000 ota3_gain 1000
        ota4_gain 1000}
    set low [dict get [check [dict merge $nominal $steps {code 0 half 0}]] w_mv]
    set high [dict get [check [dict merge $nominal $steps {code 63 half 0}]] w_mv]
    list [near [expr {$high - $low}] 94.5 1e-6] [near [expr {$high + $low}] 0.0 1e-6]
} {1 1}
test check-1.4 {bit 3 alone moves the output by its own step from code 0} {
    set low [dict get [check [dict replace $nominal code 0 half 0 trim_step3_mv 11.0]] w_mv]
    set bit [dict get [check [dict replace $nominal code 8 half 0 trim_step3_mv 11.0]] w_mv]
    near [expr {$bit - $low}] 11.0 1e-6
} 1

test check-2.1 {offsets: OTA1 and OTA2 through their input strays, OTA3 none, OTA4 by its switched capacitance over CF4'} {
    set offsets {ota1_offset_mv 0.5 ota2_offset_mv -0.7 ota3_offset_mv 2.0 ota4_offset_mv 0.3}
    set expected [expr {0.5 * (265 + 90) / 265.0 - 0.7 * (159 + 62) / 159.0
        + 0.3 * (4 * 106 + 212 + 249) / 212.0}]
    near [dict get [check [dict merge $nominal $offsets]] w_mv] $expected 1e-6
} 1
test check-2.2 {calibration shorts the input, and without it a steady 0.3 V passes} {
    list [near [dict get [check [dict merge $nominal {x 0.3 cal 1}]] w_mv] 0.0 1e-9] \
        [near [dict get [check [dict merge $nominal {x 0.3 cal 0}]] w_mv] 300.0 1e-6]
} {1 1}

test check-3.1 {the comparator is high above its trip point and low below it} {
    list [dict get [check [dict merge $nominal {cal 1 cmp_noise_white_mv 0 cmp_offset_mv -0.5}]] cmp_ones] \
        [dict get [check [dict merge $nominal {cal 1 cmp_noise_white_mv 0 cmp_offset_mv 0.5}]] cmp_ones]
} {100 0}
test check-3.2 {at its trip point the noise splits the decisions} {
    set ones [dict get [check [dict merge $nominal {cal 1 cmp_noise_white_mv 1 cmp_offset_mv 0}]] cmp_ones]
    expr {$ones > 30 && $ones < 70}
} 1
test check-3.3 {the comparator holds low while calibration is off} {
    dict get [check [dict merge $nominal {cal 0 cmp_noise_white_mv 0 cmp_offset_mv -0.5}]] cmp_ones
} 0
test check-4.1 {another seed starts elsewhere and settles to the same output} {
    set one [check [dict merge $nominal {seed 1 ota1_offset_mv 1}]]
    set two [check [dict merge $nominal {seed 2 ota1_offset_mv 1}]]
    list [expr {abs([dict get $one start_w_mv] - [dict get $two start_w_mv]) > 1}] \
        [near [dict get $one w_mv] [dict get $two w_mv] 1e-9]
} {1 1}
