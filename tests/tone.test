# Tests of tools/tone.tcl on records with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# runs the extractor as the benches do; returns a dict of figures, or the error text
proc extract {name {figures gain_db,phase_deg}} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools tone.tcl] \
        --record [file join $cases $name] --figures $figures 2>@1} output]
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

test tone-1.1 {known sine: gain within 0.01 dB} {
    near [dict get [extract sine_known.txt] gain_db] -0.91515 0.01
} 1
test tone-1.2 {known sine: phase within 0.1 degree, lag is negative} {
    near [dict get [extract sine_known.txt] phase_deg] -30.0 0.1
} 1
test tone-1.3 {twice the input reads +6.02 dB, not 0 or 12} {
    near [dict get [extract double.txt] gain_db] 6.0206 0.01
} 1
test tone-1.4 {an inverted output reads 180 degrees at 0 dB} {
    set result [extract inverted.txt]
    list [near [dict get $result gain_db] 0.0 0.01] [near [expr {abs([dict get $result phase_deg])}] 180.0 0.1]
} {1 1}
test tone-1.5 {attenuation is the gain with its sign turned, so input and output are not swapped} {
    near [dict get [extract sine_known.txt atten_db] atten_db] 0.91515 0.01
} 1
test tone-1.6 {a wire sampled half a clock later reads 0 degrees: each column keeps its own sample times} {
    near [dict get [extract wire.txt] phase_deg] 0.0 0.1
} 1
test tone-2.1 {known THD of -59.03 dB within 0.1 dB} {
    near [dict get [extract thd_known.txt thd_db] thd_db] -59.031 0.1
} 1
test tone-2.2 {a pure sine reads far below -100 dB of THD} {
    expr {[dict get [extract sine_known.txt thd_db] thd_db] < -100}
} 1
test tone-3.1 {off-bin record: gain within 0.01 dB} {
    near [dict get [extract off_bin.txt] gain_db] -3.0 0.01
} 1
test tone-3.2 {off-bin record: phase within 0.1 degree, a phase advance reads positive} {
    near [dict get [extract off_bin.txt] phase_deg] 45.0 0.1
} 1

foreach {name record pattern} {
    missing      no_such_record.txt {*no record at*}
    empty        empty.txt          {*empty record*}
    header_only  header_only.txt    {*holds no samples*}
    garbled      garbled.txt        {*'abc' is not a finite number*}
    nan          nan.txt            {*'nan' is not a finite number*}
    columns      wrong_columns.txt  {*expected the columns*}
    backwards    backwards.txt      {*does not increase*}
    short        short.txt          {*at least one is needed*}
} {
    test tone-4.$name "a bad record ($name) fails" {
        set result [extract $record]
        list [lindex $result 0] [string match $pattern [lindex $result 1]]
    } {failed 1}
}

test tone-4.figure {an unknown figure fails} {
    lindex [extract sine_known.txt noise_db] 0
} failed
