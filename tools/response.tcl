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
    puts [format "%-26s %10.4g  %-4s %s" $label [lindex $found 2] $unit [lindex $found 4]]
}
exit $status
