# Tests of tools/noise.tcl on records with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc estimate {name} {
    global root cases
    set status [catch {exec [info nameofexecutable] [file join $root tools noise.tcl] \
        --record [file join $cases $name] 2>@1} output]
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

test noise-1.1 {sampled kT/C alone at 300 K: 385.3 uV, 121.9 uV in band, 69.25 dB} {
    set result [estimate noise_ktc_only.txt]
    list [near [dict get $result noise_ktc_uv] 385.34 0.1] [near [dict get $result noise_inband_uv] 121.85 0.1] \
        [near [dict get $result snr_db] 69.252 0.01]
} {1 1 1}
test noise-1.2 {316 uV of held-phase noise added in power: 157.6 uV in band, 67.02 dB} {
    set result [estimate noise_with_ota.txt]
    list [near [dict get $result noise_inband_uv] 157.63 0.1] [near [dict get $result snr_db] 67.016 0.01]
} {1 1}
test noise-1.3 {the record says it is an estimate} {
    catch {exec [info nameofexecutable] [file join $root tools noise.tcl] \
        --record [file join $cases noise_ktc_only.txt]} output
    string match {*estimate*} $output
} 1
test noise-2.1 {a garbled record fails} {
    lindex [estimate noise_garbled.txt] 0
} failed
test noise-2.2 {swapped columns fail} {
    lindex [estimate noise_columns.txt] 0
} failed
test noise-2.3 {a missing record fails} {
    lindex [estimate no_such_record.txt] 0
} failed
test noise-2.4 {an empty record fails} {
    lindex [estimate empty.txt] 0
} failed
