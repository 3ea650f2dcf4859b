#!/usr/bin/env tclsh
# Model bench: the real-number model swept with the capacitors and OTAs of this corner

source [file join [file dirname [info script]] ratios.tcl]
source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] blocks.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # model parameter, then its capacitor's top and bottom plates in the array, without side
    variable capacitors {
        ca   ra  la
        cf1  g1  f1
        cb1  rb1 lb1
        cf2  g2  s
        cs   rs  ls
        cb2  rb2 lb2
        cf3  g3  f2
        cf4  g4  w
        cf4r r4r l4r
        c4a  r4a l4a
        c4b  r4b l4b
        c4c  r4c l4c
        c4d  r4d l4d
    }

    # virtual ground, its feedback capacitor's output plate, and the switched capacitors
    # whose top plates join it while its OTA integrates
    variable grounds {
        1 g1 f1 {ra la}
        2 g2 s  {rb1 lb1}
        3 g3 f2 {rb2 lb2 rs ls}
        4 g4 w  {r4a l4a r4b l4b r4c l4c r4d l4d r4r l4r}
    }

    variable sweep_figures {dc_gain_db gain_100k_db gain_200k_db gain_600k_db gain_1m_db ripple_db stop_min_db}
}

# Capacitance in fF from a net to every other net but those in skip.
proc model::stray {capacitances net skip} {
    set total 0.0
    dict for {pair value} $capacitances {
        set index [lsearch -exact $pair $net]
        if {$index < 0} continue
        if {[lindex $pair [expr {1 - $index}]] in $skip} continue
        set total [expr {$total + $value}]
    }
    return $total
}

# Capacitors and strays of the array in fF, each the mean of its two sides: every
# coefficient capacitor, each virtual-ground net's capacitance to everything but its own
# output plate (p1 to p4), and the strays of the top plates that join it (ps1 to ps4).
proc model::array_parameters {path} {
    variable capacitors
    variable grounds
    set capacitances [ratios::read_netlist $path caparray]
    set result [dict create]
    foreach {name top bottom} $capacitors {
        set sum 0.0
        foreach side {p n} {
            set value [ratios::between $capacitances $top$side $bottom$side]
            if {!($value > 0)} {
                error "no capacitance between $top$side and $bottom$side"
            }
            set sum [expr {$sum + $value}]
        }
        dict set result $name [expr {$sum / 2}]
    }
    foreach {index ground output plates} $grounds {
        set net 0.0
        set switched 0.0
        foreach side {p n} {
            set net [expr {$net + [stray $capacitances $ground$side [list $output$side]]}]
            foreach {top bottom} $plates {
                set switched [expr {$switched + [stray $capacitances $top$side \
                    [list $bottom$side $ground$side]]}]
            }
        }
        dict set result p$index [expr {$net / 2}]
        dict set result ps$index [expr {$switched / 2}]
    }

    # the parts of ps1 on the summer's input plates that hold -w and f1 while Ca samples
    foreach {name plate} {ps1w l4r ps1f l4a} {
        set sum 0.0
        foreach side {p n} {
            set sum [expr {$sum + [ratios::between $capacitances ra$side $plate$side]}]
        }
        dict set result $name [expr {$sum / 2}]
    }
    return $result
}

# Capacitance in fF that the trim DAC puts on the summing node on ph2: its series unit in
# series with everything on its common plate, the mean of both sides.
proc model::trim_capacitance {path} {
    set capacitances [ratios::read_netlist $path trimdac]
    set sum 0.0
    foreach side {p n} {
        set series [ratios::between $capacitances r$side c$side]
        set plate [stray $capacitances c$side [list r$side]]
        if {!($series > 0) || !($plate > 0)} {
            error "no series unit or common plate on the $side side of trimdac"
        }
        set sum [expr {$sum + 1.0 / (1.0 / $series + 1.0 / $plate)}]
    }
    return [expr {$sum / 2}]
}

# OTA gains (V/V) and input capacitances (fF) at this corner, from the draw's amplifier deck.
proc model::blocks {} {
    return [blocks::run ota [file join [deck::setting SIGNOFF_DIR] blocks]]
}

# The model's plusargs from the array, the trim DAC and the amplifiers. Each OTA's input
# capacitance sits on its virtual-ground net.
proc model::parameters {array trim blocks} {
    set result [dict create]
    foreach name {ca cf1 cb1 cf2 cs cb2 cf3 cf4 cf4r c4a c4b c4c c4d ps1 ps2 ps3 ps1w ps1f} {
        dict set result $name [dict get $array $name]
    }
    dict set result ps4 [expr {[dict get $array ps4] + $trim}]
    foreach index {1 2 3 4} {
        dict set result p$index [expr {[dict get $array p$index] + [dict get $blocks ota${index}_input_ff]}]
        dict set result ota${index}_gain [dict get $blocks ota${index}_gain]
    }
    return $result
}

proc model::plusargs {parameters} {
    set result {}
    dict for {name value} $parameters {
        lappend result [format "+%s=%.10g" $name $value]
    }
    return $result
}

# Compiles the model with the other sources (its top among them) into folder as NAME.vvp,
# runs it with the arguments and returns its output, which NAME.log keeps. A non-zero exit
# or an error or warning line of the simulator fails, naming what ran.
proc model::simulate {name sources arguments folder what} {
    variable root
    set program [file join $folder $name.vvp]
    exec iverilog -g2012 -I [file join $root model] -o $program \
        [file join $root model litaf_model.sv] {*}$sources 2>@1
    set status [catch {exec vvp -n $program {*}$arguments 2>@1} output]
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$status || [regexp -line {^(ERROR|FATAL|WARNING)} $output]} {
        error "$what failed: [string trim $output]"
    }
    return $output
}

# Runs the sweep in folder with the parameters; returns its figures. With a curve path the
# sweep also writes its gain from DC to 2 MHz there.
proc model::sweep {parameters folder {curve ""}} {
    variable root
    variable sweep_figures
    set arguments [plusargs $parameters]
    if {$curve ne ""} {
        file delete $curve
        lappend arguments +response=$curve
    }
    set output [simulate sweep [list [file join $root model sweep.sv]] $arguments $folder \
        "the model sweep"]
    return [deck::figures $output $sweep_figures]
}

# The model at this corner: its parameters and its sweep.
proc model::at_corner {} {
    set netlist [deck::setting SIGNOFF_NETLIST]
    set parameters [parameters [array_parameters $netlist] [trim_capacitance $netlist] [blocks]]
    puts "model parameters: [plusargs $parameters]"
    set folder [deck::setting SIGNOFF_DIR]
    set figures [sweep $parameters $folder [file join $folder response.txt]]
    return [dict merge $parameters $figures]
}

proc model::main {} {
    set result [at_corner]
    foreach name {ripple_db stop_min_db gain_200k_db} {
        puts [format "%s = %.6f" $name [dict get $result $name]]
    }
    foreach {name key} {ota_gain_db ota1_gain ota_sum_gain_db ota4_gain} {
        puts [format "%s = %.3f" $name [expr {20 * log10([dict get $result $key])}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
