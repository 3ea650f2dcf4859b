# Tests of tools/crossings.tcl on small logs with known figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc crossing_table {args} {
    global root cases
    set paths {}
    foreach name $args {
        lappend paths [file join $cases $name]
    }
    set status [catch {exec [info nameofexecutable] [file join $root tools crossings.tcl] {*}$paths 2>@1} output]
    if {$status} {
        return [list failed $output]
    }
    return $output
}

test crossings-1.1 {each corner is a column, in name order, and each figure stays under its own corner} {
    set text [crossing_table crossings_hv.txt crossings_lv.txt]
    list [string match "*| Figure | ff_hot_lv | ss_cold_hv |*" $text] \
        [string match "*| thd_db | -64.25 | -71.5 |*" $text] \
        [string match "*| gain_db | -0.28 | -0.31 |*" $text]
} {1 1 1}
test crossings-1.2 {the logs can come in either order} {
    expr {[crossing_table crossings_lv.txt crossings_hv.txt] eq [crossing_table crossings_hv.txt crossings_lv.txt]}
} 1
test crossings-1.3 {a figure that a corner did not print says so, and is never a zero} {
    string match "*| thd_db | -64.25 | -71.5 | not printed |*" \
        [crossing_table crossings_hv.txt crossings_lv.txt crossings_partial.txt]
} 1
test crossings-1.4 {a bench with one corner has one column} {
    string match "*### startup*| settle_cycles | 12 |*" [crossing_table crossings_hv.txt crossings_lv.txt]
} 1
test crossings-2.1 {a garbled figure fails} {
    lindex [crossing_table crossings_hv.txt crossings_garbled.txt] 0
} failed
test crossings-2.2 {a missing log fails} {
    lindex [crossing_table crossings_hv.txt no_such.txt] 0
} failed
test crossings-2.3 {a log without figures fails} {
    lindex [crossing_table empty.txt] 0
} failed
