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

# runs the script with a drawn placement beside the known netlist
proc gradient {placement} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools ratios.tcl] \
        --placement [file join $cases $placement] [file join $cases array_known.spice] 2>@1} output]
    if {$status} {
        return [list failed $output]
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)_gradient_pct = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
        }
        if {[regexp {^gradient_error_max_pct = (\S+)$} $line -> value]} {
            dict set result max $value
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

test ratios-3.1 {Ca p 100 um off CF1 p reads 1.0% under 1% per 100 um, not 0.5 or 2} {
    near [dict get [gradient placement_known.mag] a] 1.0 0.001
} 1
test ratios-3.2 {Cb2 n 50 um below CF3 n reads 0.5% on b2, the moved side counting} {
    near [dict get [gradient placement_known.mag] b2] 0.5 0.001
} 1
test ratios-3.3 {CF4 p moved instead of its inputs reads 0.990% on each summer ratio} {
    set result [gradient placement_known.mag]
    list [near [dict get $result c4a] 0.9901 0.001] [near [dict get $result cf4r] 0.9901 0.001] \
        [near [dict get $result kb1] 0.0 1e-6]
} {1 1 1}
test ratios-3.4 {the worst gradient ratio is the figure} {
    near [dict get [gradient placement_known.mag] max] 1.0 0.001
} 1
test ratios-3.5 {groups on one centroid read zero} {
    near [dict get [gradient placement_centred.mag] max] 0.0 1e-9
} 1
test ratios-4.1 {a group drawn with a unit short fails} {
    lindex [gradient placement_short_group.mag] 0
} failed
test ratios-4.2 {a garbled transform fails} {
    lindex [gradient placement_garbled.mag] 0
} failed
test ratios-4.3 {a cell without the half-lambda scale fails} {
    lindex [gradient placement_scale.mag] 0
} failed
test ratios-4.4 {a missing placement fails} {
    lindex [gradient no_such_cell.mag] 0
} failed
