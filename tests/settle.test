# Tests of tools/settle.tcl on start-up records with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc settle_cycles {name args} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools settle.tcl] \
        --record [file join $cases $name] --after 10e-6 {*}$args 2>@1} output]
    if {$status} {
        return [list failed $output]
    }
    if {![regexp {settle_cycles = (\d+)} $output -> cycles]} {
        return [list failed $output]
    }
    return $cycles
}

test settle-1.1 {a step into the 20 mV band at 17.3 us: 30 cycles after the ramp} {
    settle_cycles startup_step.txt
} 30
test settle-1.2 {a 40 mV band takes the first sample after the ramp, 0.46 cycles in, so 1} {
    settle_cycles startup_step.txt --band 0.04
} 1
test settle-1.3 {the count is in 250 ns cycles} {
    settle_cycles startup_step.txt --period 500e-9
} 15
test settle-1.4 {a later sample out of the band restarts the count} {
    settle_cycles startup_reexit.txt
} 22
test settle-1.5 {errors below the reference count as well} {
    settle_cycles startup_negative.txt
} 30
test settle-2.1 {the slowest signal decides, slow one first} {
    settle_cycles startup_late1.txt
} 41
test settle-2.2 {the slowest signal decides, slow one last} {
    settle_cycles startup_late4.txt
} 41
test settle-3.1 {a record that never settles fails} {
    lindex [settle_cycles startup_never.txt] 0
} failed
test settle-3.2 {a record that ends before the ramp does fails} {
    lindex [settle_cycles startup_early.txt] 0
} failed
test settle-3.3 {a garbled record fails} {
    lindex [settle_cycles startup_garbled.txt] 0
} failed
test settle-3.4 {a missing record fails} {
    lindex [settle_cycles no_such_record.txt] 0
} failed
test settle-3.5 {an empty record fails} {
    lindex [settle_cycles empty.txt] 0
} failed
