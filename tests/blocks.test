# Tests of the block runs of a draw (tools/blocks.tcl) and the log checks of tools/deck.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tools blocks.tcl]

set ota_figures {
    ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv
    ota1_gain ota2_gain ota3_gain ota4_gain
}

proc log_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# the figures of a log case, or {failed message}
proc parse_case {name figures} {
    if {[catch {deck::check_log [log_text $name] $figures} result]} {
        return [list failed $result]
    }
    return $result
}

# runs a body from the cases on the stand-in header and netlist; returns figures or {failed message}
proc simulate_case {body figures} {
    global root cases env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases blocks_header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases blocks_netlist.spice]
    set directory [file join $root build tests blocks]
    set status [catch {deck::run [file rootname $body] [log_text $body] $figures $directory} result]
    array unset env SIGNOFF_*
    array set env $saved
    if {$status} {
        return [list failed $result]
    }
    return $result
}

test blocks-1.1 {a known log gives every figure with its sign and exponent} {
    set figures [parse_case blocks_known.txt $ota_figures]
    set values {}
    foreach name {ota1_offset_mv ota2_offset_mv ota3_offset_mv ota4_offset_mv ota1_gain ota3_gain ota4_gain} {
        lappend values [expr {double([dict get $figures $name])}]
    }
    set values
} {1.20512 -0.471119 0.132363 -0.901143 2308.73 2312.47 2311.0}
test blocks-1.2 {node prints and analysis notes are not figures} {
    lsort [dict keys [parse_case blocks_known.txt $ota_figures]]
} [lsort $ota_figures]
test blocks-1.3 {only the wanted figures are returned} {
    dict keys [parse_case blocks_known.txt {ota3_gain ota1_gain}]
} {ota1_gain ota3_gain}

test blocks-2.1 {a garbled number fails and names its line} {
    lassign [parse_case blocks_garbled.txt $ota_figures] verdict message
    list $verdict [string match {*ota3_gain is not a finite number*} $message]
} {failed 1}
test blocks-2.2 {nan fails} {
    lindex [parse_case blocks_nan.txt $ota_figures] 0
} failed
test blocks-2.3 {a figure with a unit after it fails} {
    lindex [parse_case blocks_unit.txt $ota_figures] 0
} failed
test blocks-2.4 {a missing figure fails and is named} {
    lassign [parse_case blocks_missing.txt $ota_figures] verdict message
    list $verdict [string match {*no figure ota3_gain} $message]
} {failed 1}
test blocks-2.5 {a figure printed twice fails} {
    lindex [parse_case blocks_twice.txt $ota_figures] 0
} failed
test blocks-2.6 {an aborted run fails even with its figure printed} {
    lassign [parse_case blocks_error.txt {trim_step5_mv}] verdict message
    list $verdict [string match {*Timestep too small*} $message]
} {failed 1}
test blocks-2.7 {an operating point that fell back to a transient one fails} {
    lindex [parse_case blocks_transient_op.txt {cmp_offset_mv}] 0
} failed
test blocks-2.8 {an empty log fails} {
    lindex [parse_case empty.txt {cmp_offset_mv}] 0
} failed

test blocks-3.1 {a run with a missing netlist fails} {
    global env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases blocks_header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases no_such_netlist.spice]
    set status [catch {deck::run divider [log_text blocks_divider.sp] {divider_ratio} \
        [file join $root build tests blocks]} message]
    array unset env SIGNOFF_*
    array set env $saved
    set status
} 1

test blocks-4.1 {ngspice: a 1k over 3k divider gives 0.75 of the supply} {
    set figures [simulate_case blocks_divider.sp {divider_ratio divider_supply}]
    list [expr {abs([dict get $figures divider_ratio] - 0.75) < 1e-9}] \
        [expr {abs([dict get $figures divider_supply] - 1.8) < 1e-9}]
} {1 1}
test blocks-4.2 {ngspice: a body that reaches an include through $ROOT} {
    set figures [simulate_case blocks_root.sp {root_tap}]
    expr {abs([dict get $figures root_tap] - 1.35) < 1e-9}
} 1
test blocks-4.3 {ngspice: a cell missing from the netlist fails} {
    lindex [simulate_case blocks_unknown.sp {divider_ratio}] 0
} failed
test blocks-4.4 {ngspice: a figure the deck never prints fails} {
    lassign [simulate_case blocks_divider.sp {divider_ratio divider_gain}] verdict message
    list $verdict [string match {*no figure divider_gain*} $message]
} {failed 1}
test blocks-4.5 {a deck name the draw does not hold fails} -body {
    blocks::run offset [file join $root build tests blocks]
} -returnCodes error -match glob -result {no deck 'offset'*}
test blocks-4.6 {a run without the header variable fails} -body {
    global env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set status [catch {deck::run divider [log_text blocks_divider.sp] {divider_ratio} \
        [file join $root build tests blocks]} message]
    array set env $saved
    list $status [string match {*SIGNOFF_HEADER*} $message]
} -result {1 1}

set trim_figures {
    trim_step0_mv trim_step1_mv trim_step2_mv trim_step3_mv trim_step4_mv trim_step5_mv
    half_step_mv trim_full_scale_mv
}

# the trim check on a log case: the sum less full scale, or {failed message}
proc trim_case {name} {
    global trim_figures
    if {[catch {blocks::check_trim [deck::check_log [log_text $name] $trim_figures]} result]} {
        return [list failed $result]
    }
    return $result
}

test blocks-5.1 {the bits of a tt draw add up to 0.647 mV over full scale, inside 2 %} {
    expr {abs([trim_case blocks_trim_known.txt] - 0.6472) < 1e-3}
} 1
test blocks-5.2 {bit 4 at half its size fails against twice bit 4} {
    lassign [trim_case blocks_trim_half_bit.txt] verdict message
    list $verdict [string match {trim step 5 of 47.68 mV is 1.9790 times twice step 4 (12.05 mV)*} $message]
} {failed 1}
test blocks-5.3 {a full scale short of the sum by more than 2 % fails} {
    lindex [trim_case blocks_trim_short.txt] 0
} failed
test blocks-5.4 {a full-scale change with its sign swapped fails} {
    lassign [trim_case blocks_trim_inverted.txt] verdict message
    list $verdict [string match {*not positive} $message]
} {failed 1}
test blocks-5.5 {a log without the full-scale change fails} {
    lassign [trim_case blocks_trim_no_full_scale.txt] verdict message
    list $verdict [string match {*no figure trim_full_scale_mv} $message]
} {failed 1}
test blocks-5.6 {a garbled full-scale change fails} {
    lindex [trim_case blocks_trim_garbled.txt] 0
} failed

# the worst bit ratio of a log case, or {failed message}
proc ratio_case {name} {
    global trim_figures
    if {[catch {blocks::trim_worst_ratio [deck::check_log [log_text $name] $trim_figures]} result]} {
        return [list failed $result]
    }
    lassign $result bit ratio
    return [list $bit [format %.5f $ratio]]
}

test blocks-5.7 {a dead bit 0 fails} {
    lassign [trim_case blocks_trim_bit0_dead.txt] verdict message
    list $verdict [string match {trim step 0 of 0 mV is not positive} $message]
} {failed 1}
test blocks-5.8 {bit 0 at half its size fails against twice bit 0} {
    lassign [trim_case blocks_trim_bit0_half.txt] verdict message
    list $verdict [string match {trim step 1 of 3.05 mV is 1.9977 times twice step 0 (0.7634 mV)*} $message]
} {failed 1}
test blocks-5.9 {bit 1 at half its size fails} {
    lassign [trim_case blocks_trim_bit1_half.txt] verdict message
    list $verdict [string match {trim step 2 of 6.087 mV is 1.9958 times twice step 1 (1.525 mV)*} $message]
} {failed 1}
test blocks-5.10 {bit 0 high by 0.85 mV fails, though the sum is inside 2 % of full scale} {
    lassign [trim_case blocks_trim_bit0_high.txt] verdict message
    list $verdict [string match {trim step 1 of 3.05 mV is 0.6416 times twice step 0 (2.377 mV)*} $message]
} {failed 1}
test blocks-5.11 {a half step as large as bit 0 fails} {
    lassign [trim_case blocks_trim_half_doubled.txt] verdict message
    list $verdict [string match {the half step of 1.527 mV is 2.0000 times half of trim step 0*} $message]
} {failed 1}
test blocks-5.12 {bits adding up to 1.6 % over full scale fail} {
    lassign [trim_case blocks_trim_excess_high.txt] verdict message
    list $verdict [string match {*1.62 % over it, outside 0 to 1.6 %} $message]
} {failed 1}
test blocks-5.13 {the tt draw's worst ratio is bit 5 at 0.98951 of twice bit 4} {
    ratio_case blocks_trim_known.txt
} {5 0.98951}
test blocks-5.14 {the worst ratio is the lower bit when it is further out} {
    ratio_case blocks_trim_worst_low.txt
} {2 0.98000}
test blocks-5.15 {the worst ratio is the upper bit when it is further out} {
    ratio_case blocks_trim_worst_high.txt
} {4 1.02000}
test blocks-5.16 {the tt draw's half step is 1.0328 of half bit 0} {
    format %.4f [blocks::trim_half_ratio [deck::check_log [log_text blocks_trim_known.txt] $trim_figures]]
} 1.0328
test blocks-5.17 {two bits 2 % off in opposite directions pass} {
    expr {[lindex [trim_case blocks_trim_worst_high.txt] 0] ne "failed"}
} 1

test blocks-6.1 {a draw read again has every reltol of its deck at 1e-4} {
    set text [blocks::tightened ".option klu reltol=1e-2 trtol=50\noption reltol=1e-3 trtol=7\n"]
    list [regexp -all {reltol=1e-4} $text] [regexp -all {reltol=1e-[23]} $text] [string match *trtol=50* $text]
} {2 0 1}
test blocks-6.2 {a deck with no reltol cannot be read again tighter} {
    list [catch {blocks::tightened ".tran 1n 1u\n"} message] $message
} {1 {the deck sets no reltol to tighten}}
test blocks-6.3 {the trim deck tightens in both of its tolerances} {
    set text [blocks::tightened [deck::read_file [file join $root benches blocks_trim.sp]]]
    list [regexp -all {reltol=1e-4} $text] [regexp -all {reltol=1e-[123]\M} $text]
} {2 0}
