# Generated netlists must match their generators
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

foreach generator {gen_caparray gen_stability} {
    test generated-$generator "$generator output is up to date" {
        catch {exec [info nameofexecutable] [file join $root tools $generator.tcl] --check 2>@1} output
    } 0
}
