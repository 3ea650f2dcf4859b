#!/usr/bin/env tclsh
# Prints the response at typical from the signoff sim runs of the tone benches

set rows {
    passband function_tt "gain at 100 kHz" dB
    passband thd         "THD at 100 kHz, 1 Vpp" dB
    passband power       "supply power" mW
    edge     gain_200k   "gain at 200 kHz" dB
    edge     model_agreement "model minus transistors" dB
    stop     atten_600k  "attenuation at 600 kHz" dB
}

# Cells that the configuration simulates from their extracted layout: each [[cell]] table
# with a layout key.
proc extracted_cells {config} {
    set channel [open $config]
    set text [read $channel]
    close $channel
    set result {}
    foreach block [lrange [split [string map [list {[[cell]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x02] $block] \x02] 0]
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                && [regexp -line {^layout\s*=\s*"[^"]+"} $block]} {
            lappend result $name
        }
    }
    return $result
}

set drawn [extracted_cells signoff/litaf.toml]
set transistors "transistors, extracted [join $drawn {, }], other blocks schematic"
if {![llength $drawn]} {
    set transistors "transistors, schematic"
}

set status 0
puts [format "%-26s %10s  %-4s %s" figure value unit view]
foreach {bench row label unit} $rows {
    set path [file join build signoff litaf.sim.$bench spec values.csv]
    set found ""
    if {[file exists $path]} {
        set channel [open $path]
        foreach line [lrange [split [read $channel] \n] 1 end] {
            set fields [split $line ,]
            if {[lindex $fields 0] eq $row && [lindex $fields 1] eq "tt"} {
                set found $fields
            }
        }
        close $channel
    }
    if {$found eq ""} {
        puts [format "%-26s %10s  %-4s %s" $label missing $unit "no value from bench $bench"]
        set status 1
        continue
    }
    set view $transistors
    if {$row eq "model_agreement"} {
        set view "model against $transistors"
    }
    puts [format "%-26s %10.4g  %-4s %s" $label [lindex $found 2] $unit $view]
}
exit $status
