#!/usr/bin/env tclsh
# Runs a deck of our own inside a command bench, through the kit header and cell netlist

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc deck::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set: run this from a signoff command bench"
    }
    return $env($name)
}

# The body's title line, then the header, the netlist and one thread, then the rest. The
# body carries no models and no cells of its own.
proc deck::compose {body header netlist} {
    set lines [split $body \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "the deck does not start with a title line: '$title'"
    }
    set text "$title\n.include \"$header\"\n.include \"$netlist\"\n"
    append text ".control\nset num_threads=1\n.endc\n"
    append text [join [lrange $lines 1 end] \n]
    if {![regexp -nocase -line {^\s*\.end\s*$} $text]} {
        append text "\n.end\n"
    }
    return $text
}

# Every "name = number" line of a log, as a dict. Each name listed in wanted must be there
# once, as a finite number.
proc deck::figures {text wanted} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {$name ni $wanted} continue
        if {[dict exists $result $name]} {
            error "$name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$name is not a finite number: '$value'"
        }
        dict set result $name $value
    }
    foreach name $wanted {
        if {![dict exists $result $name]} {
            error "no figure $name"
        }
    }
    return $result
}

# Lines of an ngspice log that void its results: an error, an aborted run, a singular
# matrix, a missing cell or file, or an operating point that fell back to a transient one.
proc deck::failures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\maborted\M|timestep too small|no such command|cannot open|transient op|singular matrix|can't find|cannot find|unknown (subckt|model|parameter|device)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The figures of a log, failing on the first line that voids it.
proc deck::check_log {text wanted} {
    set failures [failures $text]
    if {[llength $failures]} {
        error "ngspice: [lindex $failures 0]"
    }
    return [figures $text $wanted]
}

# Writes the deck into folder ($SIGNOFF_DIR unless given) as NAME.sp, runs ngspice on one
# thread there and returns the figures listed in wanted. Includes reach the project's files
# through $ROOT, which ngspice reads from the environment.
proc deck::run {name body wanted {folder ""}} {
    global env
    variable root
    set env(ROOT) $root
    if {$folder eq ""} {
        set folder [setting SIGNOFF_DIR]
    }
    file mkdir $folder
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel [compose $body [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST]]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[catch {check_log $text $wanted} result]} {
        error "ngspice failed on $name: $result; see $log"
    }
    if {$status} {
        error "ngspice failed on $name: [string trim $message]; see $log"
    }
    return $result
}

proc deck::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
