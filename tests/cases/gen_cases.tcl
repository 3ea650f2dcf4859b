#!/usr/bin/env tclsh
# Writes the tone-extractor test records in this folder (the committed *.txt here are its output).

set pi [expr {acos(-1)}]
set period 250e-9
set here [file dirname [info script]]

# input sampled at the fall of ph1e, output at the end of the next ph1, as the benches do
proc record {name frequency count input output} {
    global period here
    set channel [open [file join $here $name] w]
    puts $channel "idx tin vin tout vout ftone"
    for {set n 0} {$n < $count} {incr n} {
        set tin [expr {$n * $period + 114e-9}]
        set tout [expr {($n + 1) * $period + 110e-9}]
        puts $channel [format "%d %.12e %.12e %.12e %.12e %.12e" $n $tin [apply $input $tin] \
            $tout [apply $output $tout] $frequency]
    }
    close $channel
}

set w [expr {2 * $pi * 100e3}]
set input [list t "expr {0.5 * cos($w * \$t + 0.3) + 0.01}"]

# 0.45/0.5 = -0.91515 dB, lagging 30 degrees
record sine_known.txt 100e3 80 $input [list t "expr {0.45 * cos($w * \$t + 0.3 - $pi / 6) - 0.02}"]

# twice the input: +6.0206 dB
record double.txt 100e3 80 $input [list t "expr {1.0 * cos($w * \$t + 0.3)}"]

# inverted: 0 dB, 180 degrees
record inverted.txt 100e3 80 $input [list t "expr {-0.5 * cos($w * \$t + 0.3)}"]

# a plain wire sampled half a period later: 0 dB, 0 degrees
record wire.txt 100e3 80 $input [list t "expr {0.5 * cos($w * \$t + 0.3) + 0.01}"]

# second harmonic at -66.02 dB and third at -60 dB: THD -59.03 dB
record thd_known.txt 100e3 80 $input [list t "expr {0.4 * cos($w * \$t) + 0.0002 * cos(2 * $w * \$t + 1) + 0.0004 * sin(3 * $w * \$t)}"]

# 123.4 kHz over 1.54 periods, -3 dB, leading 45 degrees
set wo [expr {2 * $pi * 123.4e3}]
record off_bin.txt 123.4e3 50 [list t "expr {0.3 * sin($wo * \$t) + 0.9}"] \
    [list t "expr {0.3 * 10 ** (-3 / 20.0) * sin($wo * \$t + $pi / 4) + 0.9}"]

# too short for one tone period
record short.txt 100e3 30 $input $input

# records that must be refused
proc raw {name text} {
    global here
    set channel [open [file join $here $name] w]
    puts -nonewline $channel $text
    close $channel
}
raw empty.txt ""
raw header_only.txt "idx tin vin tout vout ftone\n"
raw garbled.txt "idx tin vin tout vout ftone\n0 1.14e-07 0.1 3.6e-07 0.1 1e5\n1 3.64e-07 0.2 6.1e-07 abc 1e5\n"
raw nan.txt "idx tin vin tout vout ftone\n0 1.14e-07 0.1 3.6e-07 0.1 1e5\n1 3.64e-07 0.2 6.1e-07 nan 1e5\n"
raw wrong_columns.txt "idx tin vout tout vin ftone\n0 1.14e-07 0.1 3.6e-07 0.1 1e5\n"
raw backwards.txt "idx tin vin tout vout ftone\n0 3.64e-07 0.1 3.6e-07 0.1 1e5\n1 1.14e-07 0.2 6.1e-07 0.2 1e5\n"

# Loop records of a known two-pole loop T = T0 / ((1 + s/p1)(1 + s/p2)), as the
# stability bench writes them: an amplifier of transconductance T/Zpar driving its
# own output resistance Zo and the network ZL, probed between the two.
proc loop_record {folder name t0 p1_hz p2_hz {sign 1}} {
    global here pi
    file mkdir [file join $here $folder]
    set zo 100e3
    set zl 50e3
    set zpar [expr {$zo * $zl / ($zo + $zl)}]
    set y [expr {1 / $zo + 1 / $zl}]
    set channel [open [file join $here $folder $name] w]
    puts $channel "frequency va_re va_im vb_re vb_im ip_re ip_im"
    for {set k 0} {$k <= 105} {incr k} {
        set f [expr {10e3 * 10 ** ($k / 20.0)}]
        # T = t0 / ((1 + j f/p1)(1 + j f/p2)), written out in real arithmetic
        set a [expr {1.0}]
        set b [expr {$f / $p1_hz}]
        set c [expr {1.0}]
        set d [expr {$f / $p2_hz}]
        set den_re [expr {$a * $c - $b * $d}]
        set den_im [expr {$a * $d + $b * $c}]
        set norm [expr {$den_re ** 2 + $den_im ** 2}]
        set t_re [expr {$sign * $t0 * $den_re / $norm}]
        set t_im [expr {-$sign * $t0 * $den_im / $norm}]
        # p + Y, with p = T / Zpar
        set q_re [expr {$t_re / $zpar + $y}]
        set q_im [expr {$t_im / $zpar}]
        set qn [expr {$q_re ** 2 + $q_im ** 2}]
        set inv_re [expr {$q_re / $qn}]
        set inv_im [expr {-$q_im / $qn}]
        set vb_re [expr {$inv_re / $zo}]
        set vb_im [expr {$inv_im / $zo}]
        puts $channel [format "%.9e %.12e %.12e %.12e %.12e %.12e %.12e" $f \
            [expr {$vb_re - 1}] $vb_im $vb_re $vb_im [expr {-$inv_re / $zl}] [expr {-$inv_im / $zl}]]
    }
    close $channel
}

# margins 55 and 70 degrees on two differential loops, 80 on a common-mode loop
loop_record loops_a loop_dm_xota1_xph1.txt 1000 20e3 23.317e6
loop_record loops_a loop_dm_xota2_xph1.txt 1000 20e3 51.445e6
loop_record loops_a loop_cm_xota1_xph1.txt 1000 20e3 111.023e6
# the same margins with the worst loop under the other name
loop_record loops_b loop_dm_xota1_xph1.txt 1000 20e3 51.445e6
loop_record loops_b loop_dm_xota2_xph1.txt 1000 20e3 23.317e6
loop_record loops_b loop_cm_xota1_xph1.txt 1000 20e3 111.023e6
# positive feedback at low frequency
loop_record loops_inverted loop_dm_xota1_xph1.txt 1000 20e3 51.445e6 -1
loop_record loops_inverted loop_cm_xota1_xph1.txt 1000 20e3 111.023e6
# loop gain that never reaches 1 within the sweep
loop_record loops_short loop_dm_xota1_xph1.txt 1e7 20e3 1e12
loop_record loops_short loop_cm_xota1_xph1.txt 1000 20e3 111.023e6
# a garbled record
file mkdir [file join $here loops_garbled]
file copy -force [file join $here loops_a loop_cm_xota1_xph1.txt] [file join $here loops_garbled loop_cm_xota1_xph1.txt]
raw loops_garbled/loop_dm_xota1_xph1.txt "frequency va_re va_im vb_re vb_im ip_re ip_im\n1e4 1 2 3 4 5\n"

# Start-up records: common-mode errors sampled at the end of each phase (115 and
# 240 ns into every 250 ns cycle), the supply ramp ending at 10 us.
proc startup_record {name cycles columns} {
    global period here
    set channel [open [file join $here $name] w]
    puts $channel "idx t cm1 cm2 cm3 cm4"
    set index 0
    for {set n 0} {$n < $cycles} {incr n} {
        foreach offset {115e-9 240e-9} {
            set t [expr {$n * $period + $offset}]
            set values {}
            foreach column $columns {
                lappend values [format %.6g [apply $column $t]]
            }
            puts $channel [format "%d %.12e %s" $index $t [join $values " "]]
            incr index
        }
    }
    close $channel
}
set quiet {t {expr {0.001}}}
set until_17u3 {t {expr {$t < 17.3e-6 ? 0.03 : 0.005}}}
set until_20u {t {expr {$t < 20e-6 ? 0.05 : 0.0}}}
set until_15u {t {expr {$t < 15e-6 ? 0.05 : 0.0}}}
set negative {t {expr {$t < 17.3e-6 ? -0.03 : -0.005}}}
set blip {t {expr {$t < 12e-6 ? 0.05 : (abs($t - 15.24e-6) < 1e-9 ? 0.03 : 0.0)}}}
set stuck {t {expr {0.03}}}

# first in-band sample 17.365 us: 29.46 cycles after the ramp, so 30
startup_record startup_step.txt 120 [list $until_17u3 $quiet $quiet $quiet]
# a sample back out of band at 15.24 us: settled at 15.365 us, so 22
startup_record startup_reexit.txt 120 [list $quiet $blip $quiet $quiet]
# the slower column decides (20.115 us, so 41), whichever column it is
startup_record startup_late1.txt 120 [list $until_20u $quiet $quiet $until_15u]
startup_record startup_late4.txt 120 [list $until_15u $quiet $quiet $until_20u]
# errors below the reference count as well: 30
startup_record startup_negative.txt 120 [list $quiet $quiet $negative $quiet]
# never within 20 mV
startup_record startup_never.txt 120 [list $stuck $quiet $quiet $quiet]
# ends before the ramp does
startup_record startup_early.txt 30 [list $quiet $quiet $quiet $quiet]
raw startup_garbled.txt "idx t cm1 cm2 cm3 cm4\n0 1.15e-07 0.01 0.01 0.01\n"

# noise records: integrated held-phase output noise and a 1 pF reference at 300 K
raw noise_ktc_only.txt "idx output_rms_v reference_rms_v reference_c_f\n0 0 6.435795988065502e-05 1e-12\n"
raw noise_with_ota.txt "idx output_rms_v reference_rms_v reference_c_f\n0 3.1622776601683794e-04 6.435795988065502e-05 1e-12\n"
raw noise_garbled.txt "idx output_rms_v reference_rms_v reference_c_f\n0 3.1e-04 nan 1e-12\n"
raw noise_columns.txt "idx reference_rms_v output_rms_v reference_c_f\n0 6.4e-05 3.1e-04 1e-12\n"

# Capacitor array netlists: every group at its nominal unit count (m), plus named extras.
# A 5 x 5 um unit is 53.8 fF to the ratio script.
proc array_netlist {name extras {swap {}}} {
    global here
    set groups {
        g1 f1 17  ra la 5  g2 s 11  rb1 lb1 3  g3 f2 16  rb2 lb2 4  rs ls 9
        g4 w 4  r4a l4a 2  r4b l4b 2  r4c l4c 2  r4d l4d 2  r4r l4r 4
    }
    set text "* array case $name\n.subckt caparray\n"
    set index 0
    foreach side {p n} {
        foreach {top bottom units} $groups {
            if {[dict exists $swap $top]} {
                set units [dict get $swap $top]
            }
            if {$units == 0} continue
            append text "X[incr index] $top$side $bottom$side sky130_fd_pr__cap_mim_m3_1 l=5\n+ w=5 m=$units\n"
        }
    }
    append text $extras
    append text ".ends caparray\n"
    raw $name $text
}

# 2.152 fF across Cb2 p (1.0% of its 215.2 fF), 9.146 fF across CF1 p (1.0%, so a reads
# 0.990% low), 0.538 fF from ls n onto g4 n (0.5% of a summer input, 0.25% of CF4'),
# and 10 fF from g1 p to vss, which is quiet
array_netlist array_known.spice "Cw1 rb2p lb2p 2.152f\nCw2 g1p f1p 9.146e-15\nCw3 g4n lsn 0.538f\nCw4 g1p vss 10f\n"
# Cb2 and Cs exchanged
array_netlist array_swapped.spice "" {rb2 9 rs 4}
# CF3 left out on both sides
array_netlist array_missing_group.spice "" {g3 0}
raw array_no_units.spice "* no array here\n.subckt caparray a b\nR1 a b 1k\n.ends caparray\n"
raw array_garbled.spice "* capacitor without a value\n.subckt caparray\nX1 g1p f1p sky130_fd_pr__cap_mim_m3_1 l=5 w=5\nC1 g1p\n.ends caparray\n"

# Drawn array placements (Magic cells at magscale 1 2, 5 nm a unit): every unit of every
# group at the origin but those moved, as {group side x_um y_um}, and two dummies
proc array_placement {name moved {counts {}}} {
    set groups {cf1 17 ca 5 cf2 11 cb1 3 cf3 16 cb2 4 cs 9 cf4 4 c4a 2 c4b 2 c4c 2 c4d 2 cf4r 4}
    set text "magic\ntech sky130A\nmagscale 1 2\n"
    foreach side {p n} {
        foreach {group units} $groups {
            if {[dict exists $counts $group]} {
                set units [dict get $counts $group]
            }
            set x 0
            set y 0
            foreach {moved_group moved_side moved_x moved_y} $moved {
                if {$moved_group eq $group && $moved_side eq $side} {
                    set x [expr {round($moved_x / 0.005)}]
                    set y [expr {round($moved_y / 0.005)}]
                }
            }
            for {set unit 0} {$unit < $units} {incr unit} {
                append text "use sky130_fd_pr__cap_mim_m3_1_CASE  x$group${side}_${unit}_0\n"
                append text "timestamp 0\ntransform 1 0 $x 0 1 $y\nbox -686 -540 686 540\n"
            }
        }
    }
    append text "use sky130_fd_pr__cap_mim_m3_1_CASE  xdummy_0_0\ntimestamp 0\n"
    append text "transform 1 0 400000 0 1 400000\nbox -686 -540 686 540\n<< end >>\n"
    raw $name $text
}

# Ca p 100 um right of CF1 p: a reads 1.0 % (1 % per 100 um); Cb2 n 50 um below CF3 n:
# b2 reads 0.5 %; CF4 p 100 um up: each summer ratio reads 0.990 %
array_placement placement_known.mag {ca p 100 0 cb2 n 0 -50 cf4 p 0 100}
# every group on one centroid
array_placement placement_centred.mag {}
# Cs drawn with 8 units a side
array_placement placement_short_group.mag {} {cs 8}
raw placement_garbled.mag "magic\ntech sky130A\nmagscale 1 2\nuse sky130_fd_pr__cap_mim_m3_1_CASE  xcap_0_0\ntimestamp 0\ntransform 1 0 x 0 1 0\n"
raw placement_scale.mag "magic\ntech sky130A\nuse sky130_fd_pr__cap_mim_m3_1_CASE  xcap_0_0\ntimestamp 0\ntransform 1 0 0 0 1 0\n"

# Power-up calibration records: one line a cycle from 3 cycles before the reset release
proc powerup_record {name done_cycle code last_cycle {moved_at ""}} {
    set text "idx cycle w code half_on done_on\n"
    set index 0
    for {set cycle -3} {$cycle <= $last_cycle} {incr cycle} {
        if {$cycle < 0} {
            set row [list 0.0200 31 0 0]
        } elseif {$cycle < 10} {
            set row [list -0.0061 31 0 0]
        } elseif {$cycle < $done_cycle} {
            set row [list [expr {0.0001 * $cycle}] [expr {$cycle % 64}] 1 0]
        } elseif {$cycle == $done_cycle} {
            set row [list 0.0020 $code 0 1]
        } else {
            set row [list [expr {$cycle % 2 ? 0.0003 : 0.0005}] $code 0 1]
        }
        if {$moved_at ne "" && $cycle >= $moved_at} {
            lset row 1 [expr {$code + 1}]
        }
        append text "$index $cycle [join $row]\n"
        incr index
    }
    raw $name $text
}

# done at cycle 30 with code 27: -6.1 mV before, 0.4 mV after (mean of 0.3 and 0.5 mV)
powerup_record powerup_known.txt 30 27 46
# done never rises
powerup_record powerup_no_done.txt 60 27 45
# only 5 samples after done
powerup_record powerup_short.txt 30 27 35
# the code moves 8 cycles after done
powerup_record powerup_code_moves.txt 30 27 45 38
raw powerup_garbled.txt "idx cycle w code half_on done_on\n0 -3 0.02 31 zero 0\n"

# Comparator timing records, as the cmp_timing bench writes them: ph2 rising from 125 to 126 ns
# of every 250 ns cycle at 1.8 V, and cmp switching in 0.2 ns about each crossing given (ns).
# Both are straight lines between the samples, so the crossings are exact.
proc cmp_timing_record {name cycles crossings {ph2_edges {}}} {
    global period
    set supply 1.8
    set ph2 {}
    for {set n 0} {$n < $cycles} {incr n} {
        set start [expr {$n * 250.0}]
        if {[dict exists $ph2_edges $n]} {
            set start [dict get $ph2_edges $n]
        }
        lappend ph2 [expr {$start + 125.0}] 0 [expr {$start + 126.0}] $supply \
            [expr {$start + 241.0}] $supply [expr {$start + 242.0}] 0
    }
    set cmp {}
    set level 0
    foreach at $crossings {
        lappend cmp [expr {$at - 0.1}] $level
        set level [expr {$supply - $level}]
        lappend cmp [expr {$at + 0.1}] $level
    }
    set end [expr {$cycles * 250.0}]
    set times [list 0.0 $end]
    foreach {time value} [concat $ph2 $cmp] {
        lappend times $time
    }
    set text "time v(vdd) v(ph2) v(cmp)\n"
    foreach time [lsort -real -unique $times] {
        append text [format "%.6e %.6e %.6e %.6e\n" [expr {$time * 1e-9}] $supply \
            [line_at [concat 0.0 0 $ph2 $end 0] $time] [line_at [concat 0.0 0 $cmp $end $level] $time]]
    }
    raw $name $text
}

# a piecewise-linear waveform {t v t v ...} at time
proc line_at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$time >= $t0 && $time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# Seven decisions, one a cycle from cycle 2, most at 117.0 ns into the cycle. The latest
# crosses at 119.3 ns, 6.2 ns before the rise of ph2 at 125.5 ns; the earliest at 115.2 ns,
# 239.7 ns after the rise before it.
cmp_timing_record cmp_timing_known.txt 10 {617.0 865.2 1117.0 1369.3 1617.0 1867.0 2117.0}
# the latest and the earliest in the first and the last decision, each way round
cmp_timing_record cmp_timing_worst_first.txt 10 {619.3 867.0 1117.0 1367.0 1617.0 1867.0 2115.2}
cmp_timing_record cmp_timing_worst_last.txt 10 {615.2 867.0 1117.0 1367.0 1617.0 1867.0 2119.3}
# a glitch after the fifth decision
cmp_timing_record cmp_timing_glitch.txt 10 {617.0 867.0 1117.0 1367.0 1617.0 1630.0 1631.0 1867.0 2117.0}
# a decision that did not move cmp
cmp_timing_record cmp_timing_missed.txt 10 {617.0 867.0 1117.0 1367.0 1617.0 1867.0}
# a crossing after the last rise of ph2
cmp_timing_record cmp_timing_late.txt 10 {617.0 867.0 1117.0 1367.0 1617.0 1867.0 2117.0 2380.0}
# ph2 rising 20 ns late in cycle 5
cmp_timing_record cmp_timing_skewed.txt 10 {617.0 867.0 1117.0 1367.0 1617.0 1867.0 2117.0} {5 1270.0}
raw cmp_timing_garbled.txt "time v(vdd) v(ph2) v(cmp)\n0 1.8 0 0\n1e-9 1.8 0.9 x\n"
raw cmp_timing_columns.txt "time v(vdd) v(cmp) v(ph2)\n0 1.8 0 0\n1e-9 1.8 0.9 0\n"
