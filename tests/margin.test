# Tests of tools/margin.tcl on loop records of a known two-pole loop
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc margins {folder expect} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools margin.tcl] \
        --dir [file join $cases $folder] --expect $expect 2>@1} output]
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test margin-1.1 {each loop's margin within 0.1 degree of the analytic 55, 70 and 80} {
    set result [margins loops_a 3]
    list [near [dict get $result pm_dm_xota1_xph1_deg] 55.0 0.1] \
        [near [dict get $result pm_dm_xota2_xph1_deg] 70.0 0.1] \
        [near [dict get $result pm_cm_xota1_xph1_deg] 80.0 0.1]
} {1 1 1}
test margin-1.2 {unity-gain frequency of the 55 degree loop, 16.37 MHz} {
    near [dict get [margins loops_a 3] ugf_dm_xota1_xph1_mhz] 16.37 0.05
} 1
test margin-2.1 {the worst differential margin is picked, worst loop named first} {
    near [dict get [margins loops_a 3] pm_dm_deg] 55.0 0.1
} 1
test margin-2.2 {the worst differential margin is picked, worst loop named last} {
    near [dict get [margins loops_b 3] pm_dm_deg] 55.0 0.1
} 1
test margin-2.3 {the common-mode margin is kept apart from the differential ones} {
    near [dict get [margins loops_b 3] pm_cm_deg] 80.0 0.1
} 1
test margin-3.1 {a loop with positive feedback at low frequency fails} {
    set result [margins loops_inverted 2]
    list [lindex $result 0] [string match {*not negative feedback*} [lindex $result 1]]
} {failed 1}
test margin-3.2 {a loop that never falls through unity fails} {
    set result [margins loops_short 2]
    list [lindex $result 0] [string match {*does not fall through 1*} [lindex $result 1]]
} {failed 1}
test margin-3.3 {a garbled record fails} {
    set result [margins loops_garbled 2]
    list [lindex $result 0] [string match {*expected 7 numbers*} [lindex $result 1]]
} {failed 1}
test margin-3.4 {a missing loop record fails} {
    set result [margins loops_a 4]
    list [lindex $result 0] [string match {*expected 4 loop records, found 3*} [lindex $result 1]]
} {failed 1}
test margin-3.5 {a missing folder fails} {
    lindex [margins no_such_folder 1] 0
} failed
