#!/usr/bin/env tclsh
# Sequencer bench: compiles litaf_cal and its bench in Icarus, runs it and passes on its verdict

namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figure_names {failures reset_unknowns}
    variable bench_sources {benches/sequencer/loop_model.sv benches/sequencer/litaf_cal_tb.sv}
}

# The bench's verdict: each figure exactly once, as a count.
proc sequencer::figures {text} {
    variable figure_names
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figure_names} {
            continue
        }
        if {[dict exists $result $name]} {
            error "$name printed twice"
        }
        if {![regexp {^\d+$} $value]} {
            error "$name is not a count: '$value'"
        }
        dict set result $name [scan $value %d]
    }
    foreach name $figure_names {
        if {![dict exists $result $name]} {
            error "the bench printed no $name"
        }
    }
    return $result
}

proc sequencer::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sequencer::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a tool with its output into a log; a non-zero exit is an error that quotes the log's end.
proc sequencer::run {log args} {
    set status [catch {exec {*}$args >& $log} message]
    if {$status} {
        set tail ""
        if {[file exists $log]} {
            set tail [join [lrange [split [string trimright [read_file $log]] \n] end-15 end] \n]
        }
        error "[file tail [lindex $args 0]] failed: $message\n$tail"
    }
    return [read_file $log]
}

proc sequencer::simulate {folder rtl} {
    variable root
    variable bench_sources
    file mkdir $folder
    set image [file join $folder litaf_cal_tb.vvp]
    file delete $image
    set sources [lmap source $bench_sources {file join $root $source}]
    run [file join $folder compile.log] iverilog -g2012 -o $image {*}$sources $rtl
    return [run [file join $folder sequencer.log] vvp -n $image]
}

proc sequencer::main {arguments} {
    variable root
    set folder [file join $root build sequencer]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file join $::env(SIGNOFF_DIR) sequencer]
    }
    set rtl [file join $root rtl litaf_cal.sv]
    set log ""
    if {[llength $arguments] % 2} {
        error "options come in pairs: --rtl FILE, or --log FILE to read a finished run"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --rtl { set rtl $value }
            --log { set log $value }
            --folder { set folder $value }
            default { error "unknown option '$option'" }
        }
    }

    if {$log ne ""} {
        set text [read_file $log]
    } else {
        set text [simulate $folder $rtl]
    }

    # The bench's own lines are shown first, and the figures last as read.
    set verdict [figures $text]
    foreach line [split [string trimright $text] \n] {
        if {![regexp {^\s*\w+\s*=} $line]} {
            puts $line
        }
    }
    dict for {name value} $verdict {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sequencer::main $::argv} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
