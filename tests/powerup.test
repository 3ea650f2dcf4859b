# Tests of tools/powerup.tcl on power-up calibration records with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc powerup_figures {name} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools powerup.tcl] \
        [file join $cases $name] 2>@1} output]
    if {$status} {
        return [list failed $output]
    }
    return [string trim $output]
}

test powerup-1.1 {done at cycle 30 on code 27, -6.1 mV before and 0.4 mV after} {
    powerup_figures powerup_known.txt
} "cycles = 30\ncode = 27\noffset_before_mv = -6.100\noffset_after_mv = 0.400"
test powerup-2.1 {a record in which done never rises fails} {
    lindex [powerup_figures powerup_no_done.txt] 0
} failed
test powerup-2.2 {fewer than 10 samples after done fail} {
    lindex [powerup_figures powerup_short.txt] 0
} failed
test powerup-2.3 {a code that moves after done fails} {
    lindex [powerup_figures powerup_code_moves.txt] 0
} failed
test powerup-2.4 {a garbled record fails} {
    lindex [powerup_figures powerup_garbled.txt] 0
} failed
test powerup-2.5 {a missing record fails} {
    lindex [powerup_figures powerup_nothing.txt] 0
} failed

cleanupTests
