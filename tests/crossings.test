# Tests of tools/crossings.tcl on small run folders with known figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases crossings]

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
    set text [crossing_table hv lv]
    list [string match "*| Figure | ff_hot_lv | ss_cold_hv |*" $text] \
        [string match "*| thd_db | -64.25 | -71.5 |*" $text] \
        [string match "*| power_mw | 0.9 | 1.2 |*" $text]
} {1 1 1}
test crossings-1.2 {the folders can come in either order} {
    expr {[crossing_table lv hv] eq [crossing_table hv lv]}
} 1
test crossings-1.3 {two draws of one corner give their least and greatest, in that order} {
    string match "*| offset_sigma_mv | run failed | 0.1 to 0.12 |*" [crossing_table hv lv]
} 1
test crossings-1.4 {a run that printed nothing is named, and is never a zero} {
    set text [crossing_table hv lv]
    list [string match "*Runs that printed no figure: ff_hot_lv_sample_1.*" $text] \
        [string match "*| wrong_at_half_step | run failed | 0 |*" $text]
} {1 1}
test crossings-1.5 {single-instance figures and measure lines with more text are left out} {
    set text [crossing_table hv]
    list [string match "*offset_7_mv*" $text] [string match "*supply_current*" $text]
} {0 0}
test crossings-2.1 {a garbled figure fails} {
    lindex [crossing_table hv garbled] 0
} failed
test crossings-2.2 {a missing folder fails} {
    lindex [crossing_table hv no_such] 0
} failed
test crossings-2.3 {a folder without bench runs fails} {
    lindex [crossing_table nobench] 0
} failed
