# Tests of tools/deck.tcl: deck composition, figure reading and ngspice runs
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools deck.tcl]

set log_text {
Circuit: * litaf model blocks
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ota_gain = 2179.06
ota_sum_gain = 2.17976e+03
 v(out) = 1.0
ota_input_ff = 202.253
}

test deck-1.1 {every wanted figure is read as printed} {
    deck::figures $log_text {ota_gain ota_sum_gain ota_input_ff}
} {ota_gain 2179.06 ota_sum_gain 2.17976e+03 ota_input_ff 202.253}
test deck-1.2 {a figure that is not wanted is left out} {
    dict keys [deck::figures $log_text {ota_input_ff}]
} ota_input_ff
test deck-1.3 {a missing figure fails} -body {
    deck::figures $log_text {ota_gain ota_sum_input_ff}
} -returnCodes error -result {no figure ota_sum_input_ff}
test deck-1.4 {nan fails} -body {
    deck::figures "ota_gain = nan\n" {ota_gain}
} -returnCodes error -match glob -result {ota_gain is not a finite number*}
test deck-1.5 {a garbled number fails} -body {
    deck::figures "ota_gain = 21x9\n" {ota_gain}
} -returnCodes error -match glob -result {ota_gain is not a finite number*}
test deck-1.6 {a figure printed twice fails} -body {
    deck::figures "ota_gain = 1\nota_gain = 2\n" {ota_gain}
} -returnCodes error -result {ota_gain is printed twice}

test deck-2.1 {title, then header, netlist and one thread, then the body} {
    set text [deck::compose "* bench title\nr1 a 0 1k\n.end\n" H.spice N.spice]
    lrange [split $text \n] 0 6
} {{* bench title} {.include "H.spice"} {.include "N.spice"} .control {set num_threads=1} .endc {r1 a 0 1k}}
test deck-2.2 {a body without .end gets one} {
    string trim [lindex [split [string trim [deck::compose "* title\nr1 a 0 1k" H N]] \n] end]
} .end
test deck-2.3 {a body without a title line fails} -body {
    deck::compose "r1 a 0 1k\n.end\n" H N
} -returnCodes error -match glob -result {the deck does not start with a title line*}

test deck-3.1 {an error line of ngspice is caught, a warning is not} {
    deck::failures "Warning: Dynamic gmin stepping failed\nError: unknown subckt: xdut\n"
} {{Error: unknown subckt: xdut}}
test deck-3.2 {a clean log has no failure} {
    deck::failures $log_text
} {}

# ngspice runs in a folder of its own, with an empty header and netlist
proc run_in_folder {body wanted} {
    global env
    set folder [makeDirectory deck_run]
    foreach name {header.spice cells.spice} {
        set channel [open [file join $folder $name] w]
        puts $channel "* empty"
        close $channel
    }
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set status [catch {deck::run divider $body $wanted} result]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset -nocomplain env($name)
    }
    array set env $saved
    removeDirectory deck_run
    return -code $status $result
}

set divider {* divider
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
op
let ratio = v(b) / v(a)
echo "ratio = $&ratio"
.endc
.end
}

test deck-4.1 {a divider of 1 k under 3 k reads 0.25, not 0.75} {
    expr {abs([dict get [run_in_folder $divider ratio] ratio] - 0.25) < 1e-9}
} 1
test deck-4.2 {an element that ngspice can't read fails the run} -body {
    run_in_folder [string map {{r2 b 0 1k} {xr2 b 0 nosuchcell}} $divider] ratio
} -returnCodes error -match glob -result {*ngspice failed on divider*}
test deck-4.3 {without SIGNOFF_DIR the run fails} -body {
    global env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {deck::run divider $divider ratio} result]
    array set env $saved
    if {$status} {
        error $result
    }
    set result
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}
