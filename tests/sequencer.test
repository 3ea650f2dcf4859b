# Tests of tools/sequencer.tcl on bench logs with known verdicts
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# runs the script as the sign-off does; returns a dict of figures, or failed and the error text
proc sequencer_verdict {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tools sequencer.tcl] \
        {*}$args 2>@1} output]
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

proc verdict_of {name} {
    global cases
    sequencer_verdict --log [file join $cases $name]
}

test sequencer-1.1 {a clean run gives both figures as zero} {
    verdict_of sequencer_pass.txt
} {failures 0 reset_unknowns 0}
test sequencer-1.2 {counts pass through, each under its own name} {
    verdict_of sequencer_counts.txt
} {failures 12 reset_unknowns 3}
test sequencer-1.3 {failure messages are passed on} {
    set status [catch {exec [info nameofexecutable] [file join $root tools sequencer.tcl] \
        --log [file join $cases sequencer_counts.txt]} output]
    list $status [regexp {code 30, expected 23} $output]
} {0 1}
test sequencer-2.1 {a bench that stopped before its last figure fails} {
    lindex [verdict_of sequencer_stopped.txt] 0
} failed
test sequencer-2.2 {a garbled count fails} {
    lindex [verdict_of sequencer_garbled.txt] 0
} failed
test sequencer-2.3 {a figure printed twice fails} {
    lindex [verdict_of sequencer_twice.txt] 0
} failed
test sequencer-2.4 {a negative count fails} {
    lindex [verdict_of sequencer_negative.txt] 0
} failed
test sequencer-2.5 {an empty log fails} {
    lindex [verdict_of empty.txt] 0
} failed
test sequencer-2.6 {a missing log fails} {
    lindex [verdict_of no_such_log.txt] 0
} failed
test sequencer-3.1 {RTL that does not compile fails} {
    set folder [file join $root build tests sequencer_broken]
    lindex [sequencer_verdict --rtl [file join $cases sequencer_broken.sv] --folder $folder] 0
} failed
