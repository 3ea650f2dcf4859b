# Tests of tools/cmp_timing.tcl on comparator timing records and SDC files with known budgets
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# figures of one record against one SDC, as a dict, or failed and the error text
proc cmp_timing {record sdc args} {
    global root cases
    if {[file pathtype $sdc] eq "relative"} {
        set sdc [file join $cases $sdc]
    }
    set status [catch {exec [info nameofexecutable] [file join $root tools cmp_timing.tcl] \
        --record [file join $cases $record] --sdc $sdc --after 400e-9 --expect 7 {*}$args 2>@1} output]
    if {$status} {
        return [list failed $output]
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
        }
    }
    return $result
}

# a copy of the SDC case with string map pairs applied
proc sdc_variant {name args} {
    global root cases
    set channel [open [file join $cases cmp_timing.sdc]]
    set text [read $channel]
    close $channel
    set path [file join $root build tests cmp_timing $name.sdc]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $path
}

test cmp_timing-1.1 {the latest crossing 6.2 ns before the edge, the earliest 239.7 ns after one, against 5 and 239 ns} {
    cmp_timing cmp_timing_known.txt cmp_timing.sdc
} {decisions 7 cmp_settle_ns 6.200 sdc_settle_ns 5.000 setup_margin_ns 1.200 cmp_hold_ns 239.700 sdc_hold_ns 239.000 hold_margin_ns 0.700}
test cmp_timing-1.2 {an SDC that assumes more settling than there is gives a negative margin} {
    set figures [cmp_timing cmp_timing_known.txt [sdc_variant settle_50 {$period - 5.0} {$period - 50.0}]]
    list [dict get $figures sdc_settle_ns] [dict get $figures setup_margin_ns]
} {50.000 -43.800}
test cmp_timing-1.3 {a hold budget past the earliest crossing gives a negative margin} {
    dict get [cmp_timing cmp_timing_known.txt [sdc_variant hold_240 239.0 240.0]] hold_margin_ns
} -0.300
test cmp_timing-1.4 {the worst settle in the first decision and the worst hold in the last} {
    set figures [cmp_timing cmp_timing_worst_first.txt cmp_timing.sdc]
    list [dict get $figures cmp_settle_ns] [dict get $figures cmp_hold_ns]
} {6.200 239.700}
test cmp_timing-1.5 {the worst settle in the last decision and the worst hold in the first} {
    set figures [cmp_timing cmp_timing_worst_last.txt cmp_timing.sdc]
    list [dict get $figures cmp_settle_ns] [dict get $figures cmp_hold_ns]
} {6.200 239.700}
test cmp_timing-1.6 {a later -min or -max replaces an earlier one, as in STA} {
    set path [sdc_variant twice "-min 239.0 \[get_ports cmp\]" \
        "-min 200.0 \[get_ports cmp\]\nset_input_delay -clock clk -min 239.0 \[get_ports cmp\]"]
    dict get [cmp_timing cmp_timing_known.txt $path] sdc_hold_ns
} 239.000
test cmp_timing-1.7 {a delay with neither -max nor -min sets both} {
    set path [sdc_variant both "-max \[expr {\$period - 5.0}\] \[get_ports cmp\]" \
        "\[expr {\$period - 5.0}\] \[get_ports cmp\]" "set_input_delay -clock clk -min 239.0 \[get_ports cmp\]\n" {}]
    set figures [cmp_timing cmp_timing_known.txt $path]
    list [dict get $figures sdc_settle_ns] [dict get $figures sdc_hold_ns]
} {5.000 245.000}

test cmp_timing-2.1 {a decision that did not move cmp fails} {
    lindex [cmp_timing cmp_timing_missed.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.2 {a glitch on cmp fails} {
    lindex [cmp_timing cmp_timing_glitch.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.3 {a crossing after the last clock edge fails} {
    lindex [cmp_timing cmp_timing_late.txt cmp_timing.sdc --expect 8] 0
} failed
test cmp_timing-2.4 {an irregular clock fails} {
    lindex [cmp_timing cmp_timing_skewed.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.5 {an SDC clock period other than the record's fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant slow_clock {period 250.0} {period 500.0}]] 0
} failed
test cmp_timing-2.6 {a garbled record fails} {
    lindex [cmp_timing cmp_timing_garbled.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.7 {a record with its columns swapped fails} {
    lindex [cmp_timing cmp_timing_columns.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.8 {a missing record fails} {
    lindex [cmp_timing no_such_record.txt cmp_timing.sdc] 0
} failed
test cmp_timing-2.9 {an empty record fails} {
    lindex [cmp_timing empty.txt cmp_timing.sdc] 0
} failed

test cmp_timing-3.1 {a missing SDC fails} {
    lindex [cmp_timing cmp_timing_known.txt no_such.sdc] 0
} failed
test cmp_timing-3.2 {an SDC with no max input delay on cmp fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant no_max \
        "set_input_delay -clock clk -max \[expr {\$period - 5.0}\] \[get_ports cmp\]\n" {}]] 0
} failed
test cmp_timing-3.3 {an SDC with no min input delay on cmp fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant no_min \
        "set_input_delay -clock clk -min 239.0 \[get_ports cmp\]\n" {}]] 0
} failed
test cmp_timing-3.4 {a command that the reader does not know fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant unknown \
        "set_load 0.02" "set_input_transition 0.5 \[get_ports cmp\]\nset_load 0.02"]] 0
} failed
test cmp_timing-3.5 {a delay that is not a number fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant garbled 239.0 2x9.0]] 0
} failed
test cmp_timing-3.6 {cmp timed against a clock that the SDC does not create fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant other_clock \
        "-clock clk -min 239.0" "-clock ph1 -min 239.0"]] 0
} failed
test cmp_timing-3.7 {a second clock fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant two_clocks \
        "current_design litaf_cal" "current_design litaf_cal\ncreate_clock -name ph1 -period 250.0 \[get_ports ph1\]"]] 0
} failed
test cmp_timing-3.8 {a delay relative to the clock's fall fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant clock_fall \
        "-clock clk -min 239.0" "-clock clk -clock_fall -min 239.0"]] 0
} failed
test cmp_timing-3.9 {an SDC that is not Tcl fails} {
    lindex [cmp_timing cmp_timing_known.txt [sdc_variant broken "5.0\}\] \[get_ports cmp" "5.0\] \[get_ports cmp"]] 0
} failed

cleanupTests
