# Tests of flow/flow.tcl on small metrics and report files with known figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]

# reads a finished run as the flow bench does; returns a dict of figures, or failed and the error text
proc flow_figures {folder} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root flow flow.tcl] \
        --logs $folder --results $folder 2>@1} output]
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

# a copy of the clean case with one file edited (string map pairs), emptied or removed
proc variant {name file args} {
    global root cases
    set folder [file join $root build tests flow $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $cases clean] $folder
    set path [file join $folder $file]
    if {$args eq "remove"} {
        file delete $path
    } elseif {$args eq "empty"} {
        close [open $path w]
    } else {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map $args $text]
        close $channel
    }
    return $folder
}

test flow-1.1 {a clean run: no violation (the router's early passes aside), slacks as reported} {
    flow_figures [file join $cases clean]
} {violations 0 setup_slack_ns 96.2988 hold_slack_ns 0.2330}
test flow-1.2 {every final count adds in once, and negative slacks keep their sign} {
    flow_figures [file join $cases dirty]
} {violations 85 setup_slack_ns -1.2500 hold_slack_ns -0.0310}
test flow-1.3 {setup and hold slacks are not swapped} {
    set figures [flow_figures [variant unequal 6_report.json 96.2988 3.5 0.233012 0.125]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} {3.5000 0.1250}

test flow-2.1 {a missing route metrics file fails} {
    lindex [flow_figures [variant no_route 5_2_route.json remove]] 0
} failed
test flow-2.2 {a missing final report fails} {
    lindex [flow_figures [variant no_report 6_report.json remove]] 0
} failed
test flow-2.3 {a missing antenna count fails} {
    lindex [flow_figures [variant no_antenna 5_2_route.json \
        {"detailedroute__antenna__violating__nets": 0,} {}]] 0
} failed
test flow-2.4 {garbled metrics fail} {
    lindex [flow_figures [variant garbled 6_report.json {"finish__timing__hold__ws": 0.233012,} \
        {"finish__timing__hold__ws": 0.23 3012}]] 0
} failed
test flow-2.5 {a slack that is not a number fails} {
    lindex [flow_figures [variant na_slack 6_report.json 0.233012 {"N/A"}]] 0
} failed
test flow-2.6 {a slack with no constrained path fails} {
    lindex [flow_figures [variant unconstrained 6_report.json 96.2988 1e+30]] 0
} failed
test flow-2.7 {a count that is not a whole number fails} {
    lindex [flow_figures [variant half_count 5_3_fillcell.json \
        {"design__violations": 0} {"design__violations": 0.5}]] 0
} failed
test flow-2.8 {a final report timed at the slow corner alone fails} {
    lindex [flow_figures [variant one_corner 6_report.log \
        "read_liberty -corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib\n" {}]] 0
} failed
test flow-2.9 {a final SDC without the late derate fails} {
    lindex [flow_figures [variant no_derate 6_final.sdc "set_timing_derate -late 1.0500\n" {}]] 0
} failed
test flow-2.10 {a final SDC with a 10% derate fails} {
    lindex [flow_figures [variant wrong_derate 6_final.sdc 0.9500 0.9000]] 0
} failed
test flow-2.11 {an empty metrics file fails} {
    lindex [flow_figures [variant empty_fill 5_3_fillcell.json empty]] 0
} failed
