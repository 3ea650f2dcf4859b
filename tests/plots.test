# Tests of tools/plots.tcl: its readers on small run folders, and a whole draw
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases plots]
source [file join $root tools plots.tcl]

set scratch [file join $root build tests plots]
file delete -force $scratch
file mkdir $scratch

proc case {args} {
    global cases
    file join $cases {*}$args
}

proc read_lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {$line ne "" && ![string match #* $line]} {
            lappend result $line
        }
    }
    return $result
}

# the script as make runs it; returns its exit status and output
proc draw {runs args} {
    global root scratch
    set status [catch {exec [info nameofexecutable] [file join $root tools plots.tcl] \
        --runs $runs --data [file join $scratch data] --doc [file join $scratch doc] \
        {*}$args 2>@1} output]
    list $status $output
}

test plots-1.1 {tones at tt: passband at 100 kHz, edge at 200 kHz, stop at 600 kHz as minus its attenuation} {
    plots::tone_points [case known tone tt] tt
} {100e3 -0.309207 200e3 -0.167974 600e3 -40.6449}
test plots-1.2 {each corner reads its own folder} {
    list [lindex [plots::tone_points [case known tone ss_cold] ss_cold] 3] \
        [lindex [plots::tone_points [case known tone ff_hot] ff_hot] 5]
} {-0.173 -40.7}
test plots-1.3 {a figure with a garbled value fails at its line} -body {
    plots::tone_points [case garbled tone tt] tt
} -returnCodes error -match glob -result {*edge/tt/command.log:1: gain_db is '-0.16x797', not a number}
test plots-1.4 {a run without its figure fails} -body {
    plots::tone_points [case no_figure tone tt] tt
} -returnCodes error -match glob -result {*stop/tt/command.log: no figure atten_db}
test plots-1.5 {a missing run folder fails} -body {
    plots::tone_points [case no_edge tone tt] tt
} -returnCodes error -match glob -result {no run folder *no_edge/tone/tt/spec/edge/tt}
test plots-1.6 {a figure printed twice fails} -body {
    plots::tone_points [case twice tone tt] tt
} -returnCodes error -match glob -result {*stop/tt/command.log:2: atten_db is printed twice}
test plots-1.7 {a corner that was not run fails} -body {
    plots::tone_points [case known tone tt] ss_cold
} -returnCodes error -match glob -result {no run folder *known/tone/tt/spec/passband/ss_cold}

test plots-2.1 {the model curve reads frequency and gain pairs} {
    plots::curve [case known model tt spec model tt response.txt]
} {0 0.000012 100000 -0.271970 200000 -0.125757 600000 -40.900000 2000000 -45.200000}
test plots-2.2 {a garbled gain fails at its line} -body {
    plots::curve [case curve_garbled.txt]
} -returnCodes error -match glob -result {*curve_garbled.txt:3: '100000 -0.27197O' is not a frequency and a gain}
test plots-2.3 {a gain of nan fails} -body {
    plots::curve [case curve_nan.txt]
} -returnCodes error -match glob -result {*curve_nan.txt:3: *not a frequency and a gain}
test plots-2.4 {a curve that stops at 1 MHz fails} -body {
    plots::curve [case curve_short.txt]
} -returnCodes error -match glob -result {*curve_short.txt: the curve does not run from DC to 2 MHz}
test plots-2.5 {a frequency that falls back fails} -body {
    plots::curve [case curve_backwards.txt]
} -returnCodes error -match glob -result {*curve_backwards.txt:4: frequency 100000 does not rise}
test plots-2.6 {a missing curve fails} -body {
    plots::curve [case known model tt spec model tt no_such.txt]
} -returnCodes error -match glob -result {no file *no_such.txt}

test plots-3.1 {calibration draws in sample order, with their signed offsets and cycles} {
    set result {}
    foreach draw [plots::calibration [case known calibration ss_cold] ss_cold 3] {
        lappend result [dict get $draw offset_before_signed_mv] \
            [dict get $draw offset_after_signed_mv] [dict get $draw cycles]
    }
    set result
} {-8.4 0.6 328 22.0 -2.1 340 -1.3 0.9 328}
test plots-3.2 {a garbled offset fails} -body {
    plots::calibration [case cal_garbled calibration tt] tt 2
} -returnCodes error -match glob -result {*tt_sample_2/command.log:4: offset_after_signed_mv is '0.4 mV', not a number}
test plots-3.3 {a draw without its cycle count fails} -body {
    plots::calibration [case cal_no_cycles calibration tt] tt 2
} -returnCodes error -match glob -result {*tt_sample_2/command.log: no figure cycles}
test plots-3.4 {fewer draws than asked for fail} -body {
    plots::calibration [case known calibration tt] tt 200
} -returnCodes error -match glob -result {*holds 3 draws at tt, not 200}
test plots-3.5 {a draw missing from the numbering fails} -body {
    plots::calibration [case cal_gap calibration tt] tt 2
} -returnCodes error -match glob -result {no run folder *tt_sample_2}
test plots-3.6 {a corner without a calibration run fails} -body {
    plots::calibration [case known calibration no_such] tt 3
} -returnCodes error -match glob -result {no run folder *no_such/spec/calibration}

set whole [draw [case known] --samples 3]
test plots-4.1 {a whole draw from known folders succeeds and writes both pictures} {
    list [lindex $whole 0] [expr {[file size [file join $scratch doc response.png]] > 1000}] \
        [expr {[file size [file join $scratch doc calibration.png]] > 1000}]
} {0 1 1}
test plots-4.2 {the transistor points go in kHz, the stop tone below zero} {
    read_lines [file join $scratch data tone_ff_hot.txt]
} {{100.0 -0.304} {200.0 -0.158} {600.0 -40.7}}
test plots-4.3 {the model curve goes in kHz} {
    lrange [read_lines [file join $scratch data model_tt.txt]] 1 2
} {{100.0 -0.271970} {200.0 -0.125757}}
test plots-4.4 {the signed offsets before and after are each sorted, whatever the draw order} {
    read_lines [file join $scratch data calibration_tt.txt]
} {{1 -30.1 -1.1} {2 4.2 0.3} {3 12.5 0.8}}
test plots-4.5 {each corner's key gives its worst offset after calibration and its longest search} {
    set script [plots::read_text [file join $scratch data calibration.gp]]
    list [string match {*"tt, worst 1.10 mV, at most 328 cycles"*} $script] \
        [string match {*"ss_cold, worst 2.10 mV, at most 340 cycles"*} $script] \
        [string match {*"ff_hot, worst 1.90 mV, at most 328 cycles"*} $script]
} {1 1 1}
test plots-4.6 {the pictures name their runs and views} {
    set script [read_lines [file join $scratch data response.gp]]
    list [string match {*model bench (real-number model, extracted capacitor ratios, schematic OTAs)*} $script] \
        [string match {*transistors with the extracted array*} $script] \
        [string match {*Calibration bench*real-number model*} [read_lines [file join $scratch data calibration.gp]]]
} {1 1 1}
test plots-4.7 {a garbled tone fails the draw and leaves the earlier picture alone} {
    set before [file mtime [file join $scratch doc response.png]]
    set copy [file join $scratch runs]
    file mkdir $copy
    file copy -force [case known model] [case garbled tone] $copy
    after 1100
    set result [draw $copy response]
    list [lindex $result 0] [string match {*not a number*} [lindex $result 1]] \
        [expr {[file mtime [file join $scratch doc response.png]] == $before}]
} {1 1 1}
test plots-4.8 {a missing calibration run fails the draw} {
    set result [draw [case garbled] --samples 3 calibration]
    list [lindex $result 0] [string match {*no run folder*calibration*} [lindex $result 1]]
} {1 1}
test plots-4.9 {an unknown option fails} {
    lindex [draw [case known] --corner tt] 0
} 1

cleanupTests
