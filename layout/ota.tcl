# Folded-cascode OTA (ota, or ota_sum when layout/ota_sum.tcl sets cell), drawn in Magic

# Every device is split into single-finger instances of the kit generator, placed in rows.
# A row alternates side 1 and side 2 fingers (ABAB, the next row BABA) between dummies, so
# mirroring the cell left to right swaps the sides. Each row sits in its own tap ring. Sources
# and drains leave downwards and gates upwards on metal 1 to horizontal metal 2 tracks, which
# run out to vertical metal 3 trunks: side 1 nets on the left, side 2 nets on the right at the
# mirrored place, shared nets and rails on both sides.

if {![info exists cell]} {
    set cell ota
}
set out_dir [file join [pwd] build layout]
file mkdir $out_dir

# fingers a side: ota_sum has twice of everything
set scale [expr {$cell eq "ota_sum" ? 2 : 1}]

# finger letters: left diffusion, gate, right diffusion
set fingers {
    S {vss cmc s1}      R {vss cmc s2}
    C {s1 vcn outn}     D {s2 vcn outp}
    T {vss vbn tail}
    A {tail inp f1}     B {tail inn f2}
    K {f1 vcp outn}     J {f2 vcp outp}
    P {vdd vbp f1}      Q {vdd vbp f2}
}
set mirror {inp inn f1 f2 outn outp s1 s2}
set side_one {inp f1 outn s1}
set side_two {inn f2 outp s2}

# rows, bottom up: device, finger w and l, pattern repeated scale times, rail
set rows [list \
    [list sinks nfet_01v8 1 1 [string repeat SRSRSRSR $scale] vss] \
    [list ncas nfet_01v8 1 0.5 [string repeat CDCDCDCD $scale] vss] \
    [list tail nfet_01v8 4 1 [string repeat TTTTTTTT $scale] vss] \
    [list input_a nfet_01v8_lvt 8 1 [string repeat ABAB $scale] vss] \
    [list input_b nfet_01v8_lvt 8 1 [string repeat BABA $scale] vss] \
    [list pcas pfet_01v8_lvt 14 1.25 [string repeat KJKJKJKJ $scale] vdd] \
    [list top_a pfet_01v8_lvt 19 2 [string repeat PQPQPQPQ $scale] vdd] \
    [list top_b pfet_01v8_lvt 19 2 [string repeat QPQPQPQP $scale] vdd] \
]

# trunk order from the core outwards, the same on both sides
set trunk_order {f out s in tail cmc vcn vbn vcp vbp vdd vss}

set finger_gap 0.6
set track_pitch 1.0
set trunk_pitch 1.0
set ring_margin 0.6
set ring_width 0.6
set row_gap 1.2

source [file join [file dirname [info script]] draw.tcl]

# generator geometry, from the finger origin: diffusion runs from -w/2 - shift to w/2 - shift,
# the gate contact's metal 1 from pad_low to pad_high above the diffusion's top
proc geometry {device w l} {
    if {[string match p* $device]} {
        set shift 0.18
        set pad_low 0.205
        set pad_high 0.435
    } else {
        set shift 0.155
        set pad_low 0.16
        set pad_high 0.39
    }
    set bottom [expr {-$w / 2.0 - $shift}]
    set top [expr {$w / 2.0 - $shift}]
    return [list $bottom $top [expr {$top + $pad_low}] [expr {$top + $pad_high}]]
}

proc side_of {net} {
    global side_one side_two
    if {$net in $side_one} { return 1 }
    if {$net in $side_two} { return 2 }
    return 0
}

# Track order: rail, the side nets in pairs, shared nets, rail. Each side 1 net sits beside its
# side 2 mirror, so the two sides' stubs differ by one track pitch in a row. The rows below
# take side 2 first, and were chosen so that each pair's stubs add up to the same length over
# the cell: f in the input rows (2 stubs a side each) against pcas and the top rows (4 each),
# out in ncas against pcas, s in the sinks against ncas, and the input gates in the two input
# rows.
set swapped_below {sinks pcas top_b}
set swapped_above {input_b}
proc track_order {nets rail swap} {
    global mirror
    set pairs {}
    set shared {}
    foreach net $nets {
        if {$net eq $rail} continue
        switch [side_of $net] {
            1 {
                set partner [lindex $mirror [expr {[lsearch $mirror $net] + 1}]]
                lappend pairs {*}[expr {$swap ? [list $partner $net] : [list $net $partner]}]
            }
            0 { lappend shared $net }
        }
    }
    return [concat [list $rail] $pairs $shared [list $rail]]
}

# trunk x of a net on one side (1 left, 2 right)
set trunk_of {s1 s s2 s f1 f f2 f outn out outp out inp in inn in}
proc trunk_x {net side} {
    global trunk_order trunk_of trunk_start trunk_pitch
    set base $net
    if {[dict exists $trunk_of $net]} {
        set base [dict get $trunk_of $net]
    }
    set index [lsearch $trunk_order $base]
    if {$index < 0} { error "no trunk for $net" }
    set x [expr {$trunk_start + $index * $trunk_pitch}]
    return [expr {$side == 1 ? -$x : $x}]
}

# cells of the generator, one a row
set row_cells {}
foreach row $rows {
    lassign $row name device w l pattern rail
    dict set row_cells $name [magic::gencell_makecell sky130::sky130_fd_pr__$device \
        w $w l $l nf 1 guard 0 topc 1 botc 0]
}
load $cell -quiet

# widest ring sets where the trunks start
set half_width 0
foreach row $rows {
    lassign $row name device w l pattern rail
    set count [expr {[string length $pattern] + 2}]
    set pitch [expr {$l + 0.58 + $finger_gap}]
    set half_width [expr {max($half_width, $count * $pitch / 2.0)}]
}
set ring_outer [expr {$half_width + $ring_margin + $ring_width}]
set trunk_start [expr {$ring_outer + 1.5}]

# where each net meets a track: net -> list of y, and the x span on each side
set spans {}
proc note {net y} {
    global spans
    dict lappend spans $net $y
}

# a track from x0 to x1 on metal 2, with a via down to the trunk on each side it reaches
proc track {net y x0 x1} {
    set side [side_of $net]
    set sides [expr {$side == 0 ? {1 2} : $side}]
    foreach s $sides {
        set tx [trunk_x $net $s]
        set x0 [expr {min($x0, $tx)}]
        set x1 [expr {max($x1, $tx)}]
        via2 $tx $y
        note $net@$s $y
    }
    rect m2 [expr {$x0 - 0.25}] [expr {$y - 0.15}] [expr {$x1 + 0.25}] [expr {$y + 0.15}]
}

set y_cursor 0.0
set nwell_rows {}
foreach row $rows {
    lassign $row name device w l pattern rail
    lassign [geometry $device $w $l] bottom top pad_low pad_high
    set pitch [expr {$l + 0.58 + $finger_gap}]
    set letters [split d${pattern}d ""]
    set count [llength $letters]
    set strip [expr {$l / 2.0 + 0.145}]

    # nets of the row's diffusions and gates
    set diffusion_nets {}
    set gate_nets {}
    foreach letter $letters {
        if {$letter eq "d"} {
            set nets [list $rail $rail $rail]
        } else {
            set nets [dict get $fingers $letter]
        }
        foreach index {0 2} {
            if {[lindex $nets $index] ni $diffusion_nets} { lappend diffusion_nets [lindex $nets $index] }
        }
        if {[lindex $nets 1] ni $gate_nets} { lappend gate_nets [lindex $nets 1] }
    }
    set below [track_order $diffusion_nets $rail [expr {$name in $swapped_below}]]
    set above [track_order $gate_nets $rail [expr {$name in $swapped_above}]]

    # vertical plan: tracks below, ring, fingers, ring, tracks above
    set ring_low [expr {$bottom - 0.13 - $ring_margin}]
    set ring_high [expr {$pad_high + $ring_margin}]
    set first_below [expr {$ring_low - $ring_width - 0.6}]
    set origin_y [expr {$y_cursor + ($track_pitch * ([llength $below] - 1)) - $first_below}]
    set below_y {}
    for {set k 0} {$k < [llength $below]} {incr k} {
        lappend below_y [expr {$origin_y + $first_below - $k * $track_pitch}]
    }
    set above_y {}
    for {set k 0} {$k < [llength $above]} {incr k} {
        lappend above_y [expr {$origin_y + $ring_high + $ring_width + 0.6 + $k * $track_pitch}]
    }

    # fingers, and their stubs to the tracks
    set reach {}
    set x_first [expr {-($count - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set letter [lindex $letters $k]
        set x [expr {$x_first + $k * $pitch}]
        box [um $x] [um $origin_y] [um $x] [um $origin_y]
        getcell [dict get $row_cells $name] child 0 0
        identify ${name}_$k
        if {$letter eq "d"} {
            set nets [list $rail $rail $rail]
        } else {
            set nets [dict get $fingers $letter]
        }
        foreach {index dx} [list 0 -$strip 2 $strip] {
            set net [lindex $nets $index]
            set slot [lsearch $below $net]
            if {$net eq $rail && $k >= $count / 2} { set slot [lindex [lsearch -all $below $net] end] }
            set ty [lindex $below_y $slot]
            set sx [expr {$x + $dx}]
            rect m1 [expr {$sx - 0.115}] [expr {$origin_y + $bottom + 0.2}] [expr {$sx + 0.115}] $ty
            via1 $sx $ty
            dict lappend reach $slot,below $sx
        }
        set net [lindex $nets 1]
        set slot [lsearch $above $net]
        if {$net eq $rail && $k >= $count / 2} { set slot [lindex [lsearch -all $above $net] end] }
        set ty [lindex $above_y $slot]
        rect m1 [expr {$x - 0.15}] [expr {$origin_y + $pad_low + 0.05}] [expr {$x + 0.15}] $ty
        via1 $x $ty
        dict lappend reach $slot,above $x
    }

    # tracks: side nets run out to their own side, shared nets and rails to both
    foreach kind {below above} {
        set nets [set $kind]
        set ys [set ${kind}_y]
        for {set slot 0} {$slot < [llength $nets]} {incr slot} {
            if {![dict exists $reach $slot,$kind]} continue
            set xs [dict get $reach $slot,$kind]
            track [lindex $nets $slot] [lindex $ys $slot] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }

    # tap ring on diffusion and local interconnect, tied to the rail at both sides
    set tap [expr {$rail eq "vss" ? "psd" : "nsd"}]
    set contact [expr {$rail eq "vss" ? "psc" : "nsc"}]
    set inner [expr {$count * $pitch / 2.0 + $ring_margin}]
    set outer [expr {$inner + $ring_width}]
    set y0 [expr {$origin_y + $ring_low - $ring_width}]
    set y1 [expr {$origin_y + $ring_high + $ring_width}]
    foreach layer [list $tap li] {
        rect $layer -$outer $y0 $outer [expr {$y0 + $ring_width}]
        rect $layer -$outer [expr {$y1 - $ring_width}] $outer $y1
        rect $layer -$outer $y0 -$inner $y1
        rect $layer $inner $y0 $outer $y1
    }
    set mid [expr {$ring_width / 2.0}]
    for {set cx [expr {-$outer + 0.6}]} {$cx < $outer - 0.5} {set cx [expr {$cx + 1.5}]} {
        foreach cy [list [expr {$y0 + $mid}] [expr {$y1 - $mid}]] {
            rect $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        }
    }
    for {set cy [expr {$y0 + 1.5}]} {$cy < $y1 - 1.0} {set cy [expr {$cy + 1.5}]} {
        foreach cx [list [expr {-$outer + $mid}] [expr {$outer - $mid}]] {
            rect $contact [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        }
    }
    set cy [expr {$origin_y + ($bottom + $top) / 2.0}]
    foreach s {1 2} {
        set cx [expr {$s == 1 ? -$outer + $mid : $outer - $mid}]
        rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect m1 [expr {$cx - 0.23}] [expr {$cy - 0.23}] [expr {$cx + 0.23}] [expr {$cy + 0.23}]
        via1 $cx $cy
        set tx [trunk_x $rail $s]
        rect m2 $cx [expr {$cy - 0.15}] $tx [expr {$cy + 0.15}]
        via2 $tx $cy
        note $rail@$s $cy
    }
    if {$rail eq "vdd"} {
        lappend nwell_rows $y0 $y1
    }
    set y_cursor [expr {[lindex $above_y end] + $row_gap}]
}

# one n-well over every PMOS row and its ring
set nwell_low [expr {[tcl::mathfunc::min {*}$nwell_rows] - 0.5}]
set nwell_high [expr {[tcl::mathfunc::max {*}$nwell_rows] + 0.5}]
rect nwell [expr {-$ring_outer - 0.5}] $nwell_low [expr {$ring_outer + 0.5}] $nwell_high

# ota: the output load capacitors above the rows, bottom plates on a vss strap
if {$cell eq "ota"} {
    set strap_y [expr {$y_cursor + 1.0}]
    set vss_left [trunk_x vss 1]
    set vss_right [trunk_x vss 2]
    rect m3 [expr {$vss_left - 0.2}] $strap_y [expr {$vss_right + 0.2}] [expr {$strap_y + 1.0}]
    note vss@1 [expr {$strap_y + 0.5}]
    note vss@2 [expr {$strap_y + 0.5}]
    set cap_size 25
    set half [expr {$cap_size / 2.0}]
    set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_size l $cap_size]
    load $cell -quiet
    set cap_y [expr {$strap_y + 0.2 + $half + 0.2}]
    foreach {net s} {outn 1 outp 2} {
        set cx [expr {($s == 1 ? -1 : 1) * ($half + 2.0)}]
        box [um $cx] [um $cap_y] [um $cx] [um $cap_y]
        getcell $cap_cell child 0 0
        identify cap_$net
        # top plate down over the strap to the output trunk
        set tx [trunk_x $net $s]
        set via_y [expr {$strap_y - 2.0}]
        set px [expr {$s == 1 ? $cx - 5.0 : $cx + 5.0}]
        via3 $tx $via_y
        note $net@$s $via_y
        rect m4 [expr {min($tx, $px) - 0.3}] [expr {$via_y - 0.3}] [expr {max($tx, $px) + 0.3}] [expr {$via_y + 0.3}]
        rect m4 [expr {$px - 0.3}] [expr {$via_y - 0.3}] [expr {$px + 0.3}] [expr {$cap_y - $half + 1.0}]
    }
}

# trunks on metal 3, each port labelled on its trunk; a port that no finger reaches still
# gets a short one, so the cell keeps every pin
set ports {inp inn outp outn cmc vbn vbp vcn vcp vdd vss}
foreach net $ports {
    set s [expr {max([side_of $net], 1)}]
    if {![dict exists $spans $net@$s]} {
        note $net@$s 0.0
    }
}
foreach key [dict keys $spans] {
    lassign [split $key @] net s
    set ys [dict get $spans $key]
    set tx [trunk_x $net $s]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m3 [expr {$tx - 0.2}] $y0 [expr {$tx + 0.2}] $y1
    if {$net in $ports && ($s == [side_of $net] || ([side_of $net] == 0 && $s == 1))} {
        box [um [expr {$tx - 0.2}]] [um $y0] [um [expr {$tx + 0.2}]] [um [expr {$y0 + 0.4}]]
        label $net c m3
        port make
    }
}

select top cell
cd $out_dir
save $cell
gds write $cell.gds
quit -noprompt
