# Tests of tools/model.tcl: the model's parameters from the netlist and the block figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tools model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc array_case {name} {
    global cases
    model::array_parameters [file join $cases $name]
}

# one 5 x 5 um unit at the reader's MIM density, in fF
set unit [expr {2.0 * 25 + 0.19 * 20}]

test model-1.1 {Ca is five units plus the wiring across it on one side, mean of both sides} {
    near [dict get [array_case model_array.spice] ca] [expr {5 * $unit + 2.0}] 1e-9
} 1
test model-1.2 {CF1 counts the wiring between g1 and f1 of the p side, halved} {
    near [dict get [array_case model_array.spice] cf1] [expr {17 * $unit + 2.5}] 1e-9
} 1
test model-1.3 {CF4' and the summer inputs keep their own unit counts} {
    set result [array_case model_array.spice]
    list [near [dict get $result cf4r] [expr {4 * $unit}] 1e-9] \
        [near [dict get $result c4a] [expr {2 * $unit}] 1e-9] \
        [near [dict get $result cs] [expr {9 * $unit}] 1e-9]
} {1 1 1}
test model-1.4 {p1 takes vss, a signal net and a switched plate but not CF1's output plate} {
    near [dict get [array_case model_array.spice] p1] 21.5 1e-9
} 1
test model-1.5 {p4 on the n side alone is halved, and p2 with no stray is zero} {
    set result [array_case model_array.spice]
    list [near [dict get $result p4] 21.5 1e-9] [dict get $result p2]
} {1 0.0}
test model-1.6 {ps1 leaves out Ca's own plates and g1, and averages 6 and 8 fF} {
    near [dict get [array_case model_array.spice] ps1] 7.0 1e-9
} 1
test model-1.7 {ps3 gathers both Cb2 and Cs, ps4 leaves out g4} {
    set result [array_case model_array.spice]
    list [near [dict get $result ps3] 3.0 1e-9] [near [dict get $result ps4] 8.0 1e-9] \
        [dict get $result ps2]
} {1 1 0.0}

test model-1.8 {no summer input plate faces Ca's top plate: ps1w and ps1f are zero} {
    set result [array_case model_array.spice]
    list [dict get $result ps1w] [dict get $result ps1f]
} {0.0 0.0}
test model-1.9 {ps1w averages Ca's top plate to CF4' input plate of its own side, 1.2 and 1.6 fF} {
    near [dict get [array_case model_array_summer.spice] ps1w] 1.4 1e-9
} 1
test model-1.10 {ps1f is the n side's 0.5 fF to C4a's input plate, halved} {
    near [dict get [array_case model_array_summer.spice] ps1f] 0.25 1e-9
} 1
test model-1.11 {ps1 still holds every coupling of the top plate, the other side's plate included} {
    near [dict get [array_case model_array_summer.spice] ps1] [expr {7.0 + (1.2 + 1.6 + 0.5 + 0.7) / 2}] 1e-9
} 1

test model-2.1 {the trim DAC's series unit in series with its common plate, mean of both sides} {
    set small [expr {2.0 * 4 + 0.19 * 8}]
    set p [expr {1.0 / (1.0 / $unit + 1.0 / (64 * $small + 10.0))}]
    set n [expr {1.0 / (1.0 / $unit + 1.0 / (32 * $small))}]
    near [model::trim_capacitance [file join $cases model_trimdac.spice]] [expr {($p + $n) / 2}] 1e-9
} 1

test model-3.1 {an array without Cs on the n side fails} -body {
    array_case model_array_missing.spice
} -returnCodes error -match glob -result {no capacitance between rsn and lsn}
test model-3.2 {a netlist without the array fails} -body {
    array_case model_trimdac.spice
} -returnCodes error -match glob -result {no subcircuit caparray *}
test model-3.3 {a trim DAC without a series unit fails} -body {
    model::trim_capacitance [file join $cases model_trimdac_open.spice]
} -returnCodes error -match glob -result {no series unit or common plate on the n side*}
test model-3.4 {a missing netlist fails} -body {
    array_case no_such_netlist.spice
} -returnCodes error -match glob -result {couldn't open*}

set amplifiers {
    ota1_gain 1000.0 ota2_gain 1100.0 ota3_gain 1200.0 ota4_gain 3000.0
    ota1_input_ff 200.0 ota2_input_ff 210.0 ota3_input_ff 220.0 ota4_input_ff 450.0
}
test model-4.1 {each amplifier's gain goes to its own OTA, not another's} {
    set array [array_case model_array.spice]
    set result [model::parameters $array 50.0 $amplifiers]
    list [dict get $result ota1_gain] [dict get $result ota3_gain] [dict get $result ota4_gain]
} {1000.0 1200.0 3000.0}
test model-4.2 {each OTA's input capacitance joins its virtual ground, the trim DAC the summer's} {
    set array [array_case model_array.spice]
    set blocks $amplifiers
    set result [model::parameters $array 50.0 $blocks]
    list [near [dict get $result p1] 221.5 1e-9] [near [dict get $result p4] 471.5 1e-9] \
        [near [dict get $result ps4] 58.0 1e-9] [near [dict get $result ps1] 7.0 1e-9]
} {1 1 1 1}
test model-4.4 {ps1w and ps1f pass from the array to the model unchanged} {
    set result [model::parameters [array_case model_array_summer.spice] 50.0 $amplifiers]
    list [near [dict get $result ps1w] 1.4 1e-9] [near [dict get $result ps1f] 0.25 1e-9]
} {1 1}
test model-4.3 {plusargs carry every parameter by name} {
    model::plusargs {ca 271.5 ota1_gain 2179.06}
} {+ca=271.5 +ota1_gain=2179.06}

source [file join $root tools edge.tcl]

test edge-1.1 {the model 0.01 dB above the transistors reads a 0.01 dB difference} {
    edge::report gain_db -0.168 -0.158
} {{gain_db = -0.168} {model_gain_db = -0.158000} {model_delta_db = 0.010000}}
test edge-1.2 {the model 0.01 dB below reads the same positive difference} {
    lindex [edge::report gain_db -0.158 -0.168] 2
} {model_delta_db = 0.010000}
test edge-1.3 {an attenuation 0.35 dB apart reads 0.35 dB under its own name} {
    edge::report atten_db 40.645 40.995
} {{atten_db = 40.645} {model_atten_db = 40.995000} {model_delta_db = 0.350000}}
test edge-1.4 {an unknown bench fails} -body {
    edge::main {--bench passband}
} -returnCodes error -match glob -result {no tone bench passband*}
test edge-1.5 {a stray argument fails} -body {
    edge::main {--deck benches/stop.sp}
} -returnCodes error -match glob -result {usage:*}
test edge-1.6 {the 1 MHz tone names its figures with the suffix before the unit} {
    edge::report atten_db 41.153 41.087 _1m
} {{atten_1m_db = 41.153} {model_atten_1m_db = 41.087000} {model_delta_1m_db = 0.066000}}
test edge-1.7 {the stop bench runs 600 kHz under the plain names and 1 MHz under _1m} {
    lindex [dict get $edge::benches stop] 3
} {{600k gain_600k_db ""} {1meg gain_1m_db _1m}}

set tone_deck "* title\n.param ftone=600k settle=80 record=40\n.csparam tone_hz={ftone}\n.end\n"
test edge-2.1 {the tone is set on the ftone line and nowhere else} {
    edge::at_tone $tone_deck 1meg
} "* title\n.param ftone=1meg settle=80 record=40\n.csparam tone_hz={ftone}\n.end\n"
test edge-2.2 {the stop deck itself takes the 1 MHz tone} {
    set body [edge::at_tone [deck::read_file [file join $root benches stop.sp]] 1meg]
    list [regexp -line {^\.param ftone=1meg settle=} $body] [regexp {600k} $body]
} {1 0}
test edge-2.3 {a deck without an ftone line fails} -body {
    edge::at_tone "* title\n.param settle=80\n" 1meg
} -returnCodes error -result {the deck sets ftone on 0 .param lines, not one}
test edge-2.4 {a deck that sets ftone twice fails} -body {
    edge::at_tone "* title\n.param ftone=600k\n.param ftone=200k\n" 1meg
} -returnCodes error -result {the deck sets ftone on 2 .param lines, not one}
