#!/usr/bin/env tclsh
# Coefficient ratio errors of the capacitor array from its extracted netlist

namespace eval ratios {
    # kit MIM density, as the model and the layout generator take it
    variable area_ff 2.0
    variable perimeter_ff 0.19

    # input or second feedback capacitor, its plates, the feedback capacitor it is
    # judged against, and the nominal unit counts of both
    variable ratios {
        a    ra  la  cf1 5 17
        kb1  rb1 lb1 cf2 3 11
        b2   rb2 lb2 cf3 4 16
        k    rs  ls  cf3 9 16
        c4a  r4a l4a cf4 2 4
        c4b  r4b l4b cf4 2 4
        c4c  r4c l4c cf4 2 4
        c4d  r4d l4d cf4 2 4
        cf4r r4r l4r cf4 4 4
    }
    # feedback capacitors: virtual ground, then the output plate
    variable feedback {
        cf1 {g1 f1}
        cf2 {g2 s}
        cf3 {g3 f2}
        cf4 {g4 w}
    }
    # held still while the array works, so coupling to them moves no charge
    variable quiet {vss 0 gnd}

    # unit instance name in the drawn cell of each ratio's input capacitor, where it differs
    variable instances {a ca kb1 cb1 b2 cb2 k cs}

    # linear gradient of unit capacitance, per um, in x and then in y (1 % per 100 um)
    variable gradient 1e-4
}

proc ratios::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?[a-z]*$} $text -> value suffix]} {
        error "not a number: $text"
    }
    set scale [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {$value * $scale}]
}

# Joins continuation lines and drops comments.
proc ratios::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "continuation line before any card"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc ratios::pair {a b} {
    return [lsort [list [string tolower $a] [string tolower $b]]]
}

# Total capacitance in fF between every pair of nets: MIM units by their size, and every
# plain capacitor of the extraction. With a cell, only that subcircuit of the netlist is read.
proc ratios::read_netlist {path {cell ""}} {
    variable area_ff
    variable perimeter_ff
    set channel [open $path]
    set text [read $channel]
    close $channel

    set between [dict create]
    set units 0
    set inside [expr {$cell eq ""}]
    set found $inside
    foreach card [lines $text] {
        set words [regexp -all -inline {\S+} $card]
        if {$cell ne ""} {
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                set inside [string equal -nocase [lindex $words 1] $cell]
                set found [expr {$found || $inside}]
                continue
            }
            if {$keyword eq ".ends"} {
                set inside 0
                continue
            }
            if {!$inside} continue
        }
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "x" && [string match -nocase *cap_mim_m3_1* $card]} {
            set w ""
            set l ""
            set multiplier 1
            foreach word [lrange $words 3 end] {
                if {[regexp -nocase {^(w|l|m)=(\S+)$} $word -> key value]} {
                    set value [number $value]
                    switch -nocase $key {
                        w { set w $value }
                        l { set l $value }
                        m { set multiplier $value }
                    }
                }
            }
            if {$w eq "" || $l eq ""} {
                error "MIM without w and l: $card"
            }
            # sizes come in um, or in metres from a netlist with a scale
            if {$w < 1e-3} { set w [expr {$w * 1e6}] }
            if {$l < 1e-3} { set l [expr {$l * 1e6}] }
            set value [expr {$multiplier * ($area_ff * $w * $l + $perimeter_ff * 2 * ($w + $l))}]
            incr units
            set key [pair [lindex $words 1] [lindex $words 2]]
        } elseif {$kind eq "c"} {
            if {[llength $words] < 4} {
                error "capacitor without a value: $card"
            }
            set value [expr {[number [lindex $words 3]] * 1e15}]
            set key [pair [lindex $words 1] [lindex $words 2]]
        } else {
            continue
        }
        if {[lindex $key 0] eq [lindex $key 1]} continue
        if {![dict exists $between $key]} {
            dict set between $key 0.0
        }
        dict set between $key [expr {[dict get $between $key] + $value}]
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    if {$units == 0} {
        error "no cap_mim_m3_1 unit in $path"
    }
    return $between
}

proc ratios::between {capacitances a b} {
    set key [pair $a $b]
    if {![dict exists $capacitances $key]} {
        return 0.0
    }
    return [dict get $capacitances $key]
}

# Capacitance from a net to every other net, leaving out the quiet ones and those listed.
proc ratios::coupling {capacitances net skip} {
    variable quiet
    set total 0.0
    dict for {key value} $capacitances {
        set index [lsearch -exact $key $net]
        if {$index < 0} continue
        set other [lindex $key [expr {1 - $index}]]
        if {$other in $quiet || $other in $skip} continue
        set total [expr {$total + $value}]
    }
    return $total
}

# Each ratio's error in percent: its departure from the unit counts, plus every coupling
# onto its virtual ground from a net other than the feedback capacitor's own output plate,
# taken as a charge error against the ratio's own input capacitor.
proc ratios::errors {capacitances} {
    variable ratios
    variable feedback
    set result {}
    foreach side {p n} {
        set stray [dict create]
        dict for {name plates} $feedback {
            lassign $plates ground output
            dict set stray $name [coupling $capacitances $ground$side [list $output$side]]
        }
        foreach {name top bottom reference units reference_units} $ratios {
            lassign [dict get $feedback $reference] ground output
            set input [between $capacitances $top$side $bottom$side]
            set held [between $capacitances $ground$side $output$side]
            if {$input <= 0 || $held <= 0} {
                error "no capacitance for ${name}_$side or $reference$side"
            }
            set nominal [expr {double($units) / $reference_units}]
            set departure [expr {abs($input / $held / $nominal - 1) * 100}]
            set charge [expr {[dict get $stray $reference] / $input * 100}]
            dict set result ${name}_$side [expr {$departure + $charge}]
        }
    }
    return $result
}

# Unit centres in um of the drawn array, from the `use` and `transform` lines of its Magic
# cell: a dict from capacitor and side (ca p) to a list of {x y}. Dummies are left out.
proc ratios::read_placement {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$path is not a Magic cell at half-lambda scale (magscale 1 2)"
    }
    # sky130A: a lambda of 10 nm, so one unit of a magscale 1 2 cell is 5 nm
    set scale 0.005
    set result [dict create]
    set instance ""
    foreach line [split $text \n] {
        if {[regexp {^use \S+ +(\S+)$} $line -> instance]} continue
        if {![string match "transform *" $line]} continue
        if {$instance eq ""} {
            error "transform without a use line in $path: $line"
        }
        if {![regexp {^transform( -?\d+){6}$} $line]} {
            error "unreadable transform in $path: $line"
        }
        lassign [lrange $line 1 end] a b x d e y
        if {[regexp {^x(\w+)([pn])_\d+_\d+$} $instance -> name side]} {
            dict lappend result "$name $side" [list [expr {$x * $scale}] [expr {$y * $scale}]]
        } elseif {![string match xdummy* $instance]} {
            error "unit $instance in $path names no capacitor and side"
        }
        set instance ""
    }
    if {![dict size $result]} {
        error "no unit in $path"
    }
    return $result
}

# Each ratio's error in percent under a linear gradient of unit capacitance, once along x
# and once along y, the worse of the two and of both sides. A group whose centroid sits on
# its reference's gives zero.
proc ratios::gradient_errors {placement} {
    variable ratios
    variable instances
    variable gradient
    set result {}
    foreach {name top bottom reference units reference_units} $ratios {
        set instance $name
        if {[dict exists $instances $name]} {
            set instance [dict get $instances $name]
        }
        set worst 0.0
        foreach side {p n} {
            foreach capacitor [list $instance $reference] count [list $units $reference_units] {
                if {![dict exists $placement "$capacitor $side"]} {
                    error "no unit of $capacitor$side in the drawn array"
                }
                set found [llength [dict get $placement "$capacitor $side"]]
                if {$found != $count} {
                    error "$capacitor$side has $found units drawn, not $count"
                }
            }
            foreach axis {0 1} {
                set mean {}
                foreach capacitor [list $instance $reference] {
                    set sum 0.0
                    set centres [dict get $placement "$capacitor $side"]
                    foreach centre $centres {
                        set sum [expr {$sum + 1 + $gradient * [lindex $centre $axis]}]
                    }
                    lappend mean [expr {$sum / [llength $centres]}]
                }
                set error [expr {abs([lindex $mean 0] / [lindex $mean 1] - 1) * 100}]
                set worst [expr {max($worst, $error)}]
            }
        }
        dict set result $name $worst
    }
    return $result
}

proc ratios::main {arguments} {
    global env
    set placement ""
    if {[lindex $arguments 0] eq "--placement"} {
        if {[llength $arguments] < 2} {
            error "--placement needs the drawn array's Magic cell"
        }
        set placement [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1} {
        error "usage: ratios.tcl ?--placement MAG? ?NETLIST? (default \$SIGNOFF_NETLIST)"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        error "no netlist: give one or set SIGNOFF_NETLIST"
    }
    set result [errors [read_netlist $path]]
    set worst 0.0
    dict for {name value} $result {
        puts [format "%s_error_pct = %.4f" $name $value]
        set worst [expr {max($worst, $value)}]
    }
    puts [format "ratio_error_max_pct = %.4f" $worst]

    if {$placement ne ""} {
        set worst 0.0
        dict for {name value} [gradient_errors [read_placement $placement]] {
            puts [format "%s_gradient_pct = %.6f" $name $value]
            set worst [expr {max($worst, $value)}]
        }
        puts [format "gradient_error_max_pct = %.6f" $worst]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ratios::main $argv} message]} {
        puts stderr "ratios: $message"
        exit 1
    }
}
