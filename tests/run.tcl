#!/usr/bin/env tclsh
# Runs every tests/*.test file and prints one closing count line.
# A test named in tests/misses (name, then its reason) is a known miss: it is
# still run and reported, but does not fail the run.

package require tcltest

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set log_path [file join [pwd] build tests.log]
file mkdir [file dirname $log_path]
file delete $log_path
tcltest::configure -outfile $log_path -errfile $log_path -verbose {pass error}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
flush [tcltest::outputChannel]
set channel [open $log_path]
set text [read $channel]
close $channel

set failed {}
foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    lappend failed $name
}
# Each file's cleanupTests resets tcltest's counters, so the log is counted instead.
set passed [llength [regexp -all -inline -line {^\+\+\+\+ \S+ PASSED$} $text]]
set skipped [llength [regexp -all -inline -line {^\+\+\+\+ \S+ SKIPPED:} $text]]
set total [expr {$passed + $skipped + [llength $failed]}]
set real_failures {}
set known {}
foreach name $failed {
    if {$name in $misses} {
        lappend known $name
    } else {
        lappend real_failures $name
    }
}
if {[llength $failed] || $total == 0} {
    puts $text
}
foreach name $known {
    puts "listed miss: $name"
}
foreach name $real_failures {
    puts "FAILED: $name"
}
if {$total == 0} {
    puts "no test ran"
    exit 1
}
set closing "tests: $passed passed, [llength $real_failures] failed"
if {$skipped > 0} {
    append closing ", $skipped skipped"
}
puts $closing
exit [expr {[llength $real_failures] > 0}]
