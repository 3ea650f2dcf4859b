#!/usr/bin/env tclsh
# Block runs of one mismatch draw: each deck body on signoff's header and netlist, one ngspice at a time

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # deck bodies of one draw, with the figures each must print
    variable decks {
        ota {
            benches/blocks_ota.sp
            {ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv
             ota1_gain ota2_gain ota3_gain ota4_gain}
        }
        comparator {
            benches/blocks_comparator.sp
            {cmp_offset_mv}
        }
        trim {
            benches/blocks_trim.sp
            {trim_step0_mv trim_step1_mv trim_step2_mv trim_step3_mv trim_step4_mv trim_step5_mv
             half_step_mv}
        }
    }
}

# Writes the deck: the body's title line, the header and netlist, then the rest of the
# body with $ROOT set. Returns the deck's path.
proc blocks::compose {body header netlist path} {
    variable root
    if {![file isfile $body]} {
        error "no deck body at $body"
    }
    foreach {name file} [list header $header netlist $netlist] {
        if {$file eq "" || ![file isfile $file]} {
            error "no $name file at '$file'"
        }
    }
    set channel [open $body r]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "$body does not begin with a title line"
    }

    set deck [list $title ".include $header" ".include $netlist"]
    lappend deck ".control" "set num_threads=1" ".endc"
    foreach line [lrange $lines 1 end] {
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# Returns the figures of an ngspice log as a dict. Fails on any error line of ngspice,
# a fallback from a failed operating point, a figure line whose value is not a finite
# number, a figure printed twice, or a missing figure.
proc blocks::parse {text figures} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp -nocase {\merror\M|\mfatal\M|\maborted\M|timestep too small|transient op|singular matrix|can't find|cannot find|unknown (subckt|model|parameter|device)} $trimmed]} {
            error "ngspice, line $number: $trimmed"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $trimmed -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number: '$trimmed' is not a figure and a number"
        }
        if {[dict exists $result $name]} {
            error "line $number: $name printed twice"
        }
        dict set result $name [expr {double($value)}]
    }
    set missing {}
    foreach figure $figures {
        if {![dict exists $result $figure]} {
            lappend missing $figure
        }
    }
    if {[llength $missing]} {
        error "missing [join $missing {, }]"
    }
    return $result
}

# Runs one deck body in directory and returns its figures.
proc blocks::simulate {body figures directory} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set: run through signoff"
        }
    }
    file mkdir $directory
    set name [file rootname [file tail $body]]
    set deck [compose $body $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        [file join $directory $name.sp]]
    set log [file join $directory $name.log]

    # ngspice writes its own side files into the working folder
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {![file isfile $log]} {
        error "$name: ngspice did not run: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {parse $text $figures} result]} {
        error "$name: $result (see $log)"
    }
    if {$status} {
        error "$name: ngspice exited with an error: $message (see $log)"
    }
    return [dict create figures $result log $log]
}

# Runs one deck of the draw by its name (ota, comparator or trim); returns its figures.
proc blocks::run {name directory} {
    variable root
    variable decks
    if {![dict exists $decks $name]} {
        error "no deck '$name': one of [join [dict keys $decks] {, }]"
    }
    lassign [dict get $decks $name] body figures
    return [dict get [simulate [file join $root $body] $figures $directory] figures]
}

# Runs every deck of one draw; returns the figures in deck order and the seconds each took.
proc blocks::draw {directory} {
    variable decks
    set figures {}
    set seconds {}
    foreach name [dict keys $decks] {
        set start [clock milliseconds]
        set run [run $name $directory]
        dict set seconds $name [expr {([clock milliseconds] - $start) / 1000.0}]
        dict for {figure value} $run {
            if {[dict exists $figures $figure]} {
                error "$figure printed by two decks"
            }
            dict set figures $figure $value
        }
    }
    return [list $figures $seconds]
}

proc blocks::main {arguments} {
    global env
    if {[llength $arguments]} {
        error "takes no arguments; signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set: run through signoff"
    }
    lassign [draw $env(SIGNOFF_DIR)] figures seconds
    dict for {name value} $figures {
        puts "$name = $value"
    }
    set total 0.0
    set parts {}
    dict for {deck time} $seconds {
        lappend parts "$deck [format %.1f $time] s"
        set total [expr {$total + $time}]
    }
    puts stderr "blocks: [join $parts {, }]; [format %.1f $total] s in all"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {blocks::main $::argv} message]} {
        puts stderr "blocks: $message"
        exit 1
    }
}
