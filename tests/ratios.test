# Tests of tools/ratios.tcl on small array netlists with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# runs the script as the bench does, with the netlist in SIGNOFF_NETLIST unless given
proc ratios {{name ""} {environment ""}} {
    global root cases env
    set saved [array get env SIGNOFF_NETLIST]
    unset -nocomplain env(SIGNOFF_NETLIST)
    if {$environment ne ""} {
        set env(SIGNOFF_NETLIST) [file join $cases $environment]
    }
    set arguments {}
    if {$name ne ""} {
        lappend arguments [file join $cases $name]
    }
    set status [catch {exec [info nameofexecutable] [file join $root tools ratios.tcl] \
        {*}$arguments 2>@1} output]
    unset -nocomplain env(SIGNOFF_NETLIST)
    array set env $saved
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

test ratios-1.1 {1% of wiring across Cb2 p reads 1.00%, not 0.5 or 2} {
    near [dict get [ratios array_known.spice] b2_p_error_pct] 1.0 0.005
} 1
test ratios-1.2 {1% more CF1 p makes a read 0.990% off} {
    near [dict get [ratios array_known.spice] a_p_error_pct] 0.9901 0.005
} 1
test ratios-1.3 {coupling onto g4 n counts against each summer input of that side only} {
    set result [ratios array_known.spice]
    list [near [dict get $result c4a_n_error_pct] 0.5 0.005] \
        [near [dict get $result cf4r_n_error_pct] 0.25 0.005] \
        [near [dict get $result c4a_p_error_pct] 0.0 0.0005]
} {1 1 1}
test ratios-1.4 {coupling to vss moves no ratio, and the worst ratio is the figure} {
    set result [ratios array_known.spice]
    list [near [dict get $result kb1_p_error_pct] 0.0 0.0005] \
        [near [dict get $result ratio_error_max_pct] 1.0 0.005]
} {1 1}
test ratios-1.5 {the netlist is read from SIGNOFF_NETLIST as the bench gives it} {
    near [dict get [ratios "" array_known.spice] ratio_error_max_pct] 1.0 0.005
} 1
test ratios-1.6 {Cb2 and Cs exchanged read 125% on b2} {
    near [dict get [ratios array_swapped.spice] b2_p_error_pct] 125.0 0.01
} 1

test ratios-2.1 {a missing netlist fails} {
    lindex [ratios no_such_netlist.spice] 0
} failed
test ratios-2.2 {no netlist at all fails} {
    lindex [ratios] 0
} failed
test ratios-2.3 {a netlist without MIM units fails} {
    lindex [ratios array_no_units.spice] 0
} failed
test ratios-2.4 {a capacitor without a value fails} {
    lindex [ratios array_garbled.spice] 0
} failed
test ratios-2.5 {a group missing from the array fails} {
    lindex [ratios array_missing_group.spice] 0
} failed
