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
