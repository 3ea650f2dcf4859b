# Tests of tools/blocks.tcl: reading figures from ngspice logs, composing decks and running them
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tools blocks.tcl]

set ota_figures {
    ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv
    ota1_gain ota2_gain ota3_gain ota4_gain
}

proc log_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# the figures of a log case, or {failed message}
proc parse_case {name figures} {
    if {[catch {blocks::parse [log_text $name] $figures} result]} {
        return [list failed $result]
    }
    return $result
}

# runs a body from the cases on the stand-in header and netlist; returns figures or {failed message}
proc simulate_case {body figures} {
    global root cases env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases blocks_header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases blocks_netlist.spice]
    set directory [file join $root build tests blocks]
    set status [catch {blocks::simulate [file join $cases $body] $figures $directory} result]
    array unset env SIGNOFF_*
    array set env $saved
    if {$status} {
        return [list failed $result]
    }
    return [dict get $result figures]
}

test blocks-1.1 {a known log gives every figure with its sign and exponent} {
    set figures [parse_case blocks_known.txt $ota_figures]
    list [dict get $figures ota1_offset_mv] [dict get $figures ota2_offset_mv] \
        [dict get $figures ota3_offset_mv] [dict get $figures ota4_offset_mv] \
        [dict get $figures ota1_gain] [dict get $figures ota3_gain] [dict get $figures ota4_gain]
} {1.20512 -0.471119 0.132363 -0.901143 2308.73 2312.47 2311.0}
test blocks-1.2 {node prints and analysis notes are not figures} {
    lsort [dict keys [parse_case blocks_known.txt $ota_figures]]
} [lsort $ota_figures]
test blocks-1.3 {figures beyond the required ones are kept} {
    dict size [parse_case blocks_known.txt {ota1_gain}]
} 8

test blocks-2.1 {a garbled number fails and names its line} {
    lassign [parse_case blocks_garbled.txt $ota_figures] verdict message
    list $verdict [string match {*ota3_gain = 2312.47.5*} $message]
} {failed 1}
test blocks-2.2 {nan fails} {
    lindex [parse_case blocks_nan.txt $ota_figures] 0
} failed
test blocks-2.3 {a figure with a unit after it fails} {
    lindex [parse_case blocks_unit.txt $ota_figures] 0
} failed
test blocks-2.4 {a missing figure fails and is named} {
    lassign [parse_case blocks_missing.txt $ota_figures] verdict message
    list $verdict [string match {*missing ota3_gain} $message]
} {failed 1}
test blocks-2.5 {a figure printed twice fails} {
    lindex [parse_case blocks_twice.txt $ota_figures] 0
} failed
test blocks-2.6 {an aborted run fails even with its figure printed} {
    lassign [parse_case blocks_error.txt {trim_step5_mv}] verdict message
    list $verdict [string match {*Timestep too small*} $message]
} {failed 1}
test blocks-2.7 {an operating point that fell back to a transient one fails} {
    lindex [parse_case blocks_transient_op.txt {cmp_offset_mv}] 0
} failed
test blocks-2.8 {an empty log fails} {
    lindex [parse_case empty.txt {cmp_offset_mv}] 0
} failed

test blocks-3.1 {a composed deck keeps the title first, then the header and netlist, with $ROOT set} {
    set directory [file join $root build tests blocks]
    file mkdir $directory
    set header [file join $cases blocks_header.spice]
    set netlist [file join $cases blocks_netlist.spice]
    set deck [blocks::compose [file join $cases blocks_root.sp] $header $netlist \
        [file join $directory composed.sp]]
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [expr {".include $root/tests/cases/blocks_root.inc" in $lines}] \
        [llength [lsearch -all [lrange $lines 1 end] {*$ROOT*}]]
} [list {* Litaf runner test: $ROOT in a body} ".include $cases/blocks_header.spice" \
    ".include $cases/blocks_netlist.spice" 1 0]
test blocks-3.2 {a body without a title line fails} -setup {
    file mkdir [file join $root build tests blocks]
} -body {
    blocks::compose [file join $cases blocks_untitled.sp] [file join $cases blocks_header.spice] \
        [file join $cases blocks_netlist.spice] [file join $root build tests blocks untitled.sp]
} -returnCodes error -match glob -result {*title line*}
test blocks-3.3 {a missing netlist fails} -body {
    blocks::compose [file join $cases blocks_root.sp] [file join $cases blocks_header.spice] \
        [file join $cases no_such_netlist.spice] [file join $root build tests blocks missing.sp]
} -returnCodes error -match glob -result {no netlist file*}

test blocks-4.1 {ngspice: a 1k over 3k divider gives 0.75 of the supply} {
    set figures [simulate_case blocks_divider.sp {divider_ratio divider_supply}]
    list [expr {abs([dict get $figures divider_ratio] - 0.75) < 1e-9}] \
        [expr {abs([dict get $figures divider_supply] - 1.8) < 1e-9}]
} {1 1}
test blocks-4.2 {ngspice: a body that reaches an include through $ROOT} {
    set figures [simulate_case blocks_root.sp {root_tap}]
    expr {abs([dict get $figures root_tap] - 1.35) < 1e-9}
} 1
test blocks-4.3 {ngspice: a cell missing from the netlist fails} {
    lindex [simulate_case blocks_unknown.sp {divider_ratio}] 0
} failed
test blocks-4.4 {ngspice: a figure the deck never prints fails} {
    lassign [simulate_case blocks_divider.sp {divider_ratio divider_gain}] verdict message
    list $verdict [string match {*missing divider_gain*} $message]
} {failed 1}
test blocks-4.5 {a deck name the draw does not hold fails} -body {
    blocks::run offset [file join $root build tests blocks]
} -returnCodes error -match glob -result {no deck 'offset'*}
test blocks-4.6 {a run without the header variable fails} -body {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set status [catch {blocks::simulate [file join $cases blocks_divider.sp] {divider_ratio} \
        [file join $root build tests blocks]} message]
    array set env $saved
    list $status [string match {*SIGNOFF_HEADER*} $message]
} -result {1 1}
