# Coefficient capacitor array: common-centroid MIM units with a dummy ring, drawn in Magic

# Units sit in a 20 x 11 grid: a dummy ring around two 9 x 9 halves, p on the left and n on
# the right as its mirror. Every group of either half has its centroid on the half's centre.
# The channel between two rows holds, from the lower row up: zone A, the switch-node tracks
# of the lower row; zone B, the virtual-ground tracks on metal 4 between vss lines; zone C,
# the bottom-plate tracks of the upper row. Tracks in zones A and C run on metal 2 under a
# vss plane on metal 3, which the virtual grounds cross on metal 4. Switch nodes and bottom
# plates never share a zone, so an input capacitor gets no more wiring across it than a
# feedback unit does, and vss lines on metal 4 fence every unit off from its neighbours.

set out_dir [file join [pwd] build layout]
file mkdir $out_dir

# group letter: name, top-plate net, bottom-plate net (as in tools/gen_caparray.tcl)
set groups {
    A {cf1  g1  f1}
    a {ca   ra  la}
    B {cf2  g2  s}
    b {cb1  rb1 lb1}
    C {cf3  g3  f2}
    c {cb2  rb2 lb2}
    s {cs   rs  ls}
    D {cf4  g4  w}
    1 {c4a  r4a l4a}
    2 {c4b  r4b l4b}
    3 {c4c  r4c l4c}
    4 {c4d  r4d l4d}
    r {cf4r r4r l4r}
}
set virtual_grounds {g1 g2 g3 g4}

# p half, bottom row first; the n half is its mirror image
set half_rows {
    sCasbsaCs
    AAAA1AAAA
    BCBCBCBCB
    cBrD2DrBc
    3C4CaC4C3
    cCrD2DrCc
    sAbBABbAs
    AACA1ACAA
    sCaBsBaCs
}

# unit geometry from the kit generator at w = l = 5 (um, from the unit's origin)
set plate_x0 -3.43
set plate_x1 3.43
set plate_y 2.7
set top_y 2.2
set column_pitch 8.05

# stub columns inside a unit: every top plate leaves on metal 4 at the same place
set top_stub {-1.0 -0.5}
set bottom_stub {2.8 3.3}
set column_shield_x0 -3.79
set shield_via {0.5 0.82}
set plane_via {1.5 1.78}

set pitch 1.0

source [file join [file dirname [info script]] draw.tcl]

# units: name, column, row, top net, bottom net, side
set units {}
for {set column 0} {$column < 20} {incr column} {
    for {set row 0} {$row < 11} {incr row} {
        if {$column == 0 || $column == 19 || $row == 0 || $row == 10} {
            lappend units [list dummy $column $row vss vss -]
            continue
        }
        if {$column <= 9} {
            set side p
            set x [expr {$column - 1}]
        } else {
            set side n
            set x [expr {18 - $column}]
        }
        set letter [string index [lindex $half_rows [expr {$row - 1}]] $x]
        lassign [dict get $groups $letter] name top bottom
        lappend units [list $name$side $column $row $top$side $bottom$side $side]
    }
}

proc is_ground {net} {
    global virtual_grounds
    return [expr {[string range $net 0 end-1] in $virtual_grounds}]
}

# Each row sends its virtual grounds up or down: one a row goes down, a second goes up.
# zone B of channel k then holds the up track of row k and the down track of row k + 1.
set up_net {}
set down_net {}
for {set row 1} {$row <= 9} {incr row} {
    set nets {}
    foreach unit $units {
        lassign $unit name column urow top bottom side
        if {$urow == $row && $side eq "p" && [is_ground $top]} {
            if {[string range $top 0 end-1] ni $nets} {
                lappend nets [string range $top 0 end-1]
            }
        }
    }
    set nets [lsort $nets]
    dict set down_net $row [lindex $nets 0]
    dict set up_net $row [lindex $nets 1]
}

# zone A holds the switch nodes of the row below, zone C the bottom plates of the row above
set top_slots {}
set bottom_slots {}
set top_count 0
set bottom_count 0
for {set row 0} {$row <= 10} {incr row} {
    set tops {vss}
    set bottoms {vss}
    foreach unit $units {
        lassign $unit name column urow top bottom side
        if {$urow != $row || $side eq "n"} continue
        if {![is_ground $top] && $top ne "vss" && [string range $top 0 end-1] ni $tops} {
            lappend tops [string range $top 0 end-1]
        }
        if {$bottom ne "vss" && [string range $bottom 0 end-1] ni $bottoms} {
            lappend bottoms [string range $bottom 0 end-1]
        }
    }
    dict set top_slots $row $tops
    dict set bottom_slots $row $bottoms
    set top_count [expr {max($top_count, [llength $tops])}]
    set bottom_count [expr {max($bottom_count, [llength $bottoms])}]
}

# channel heights, from the lower row's origin
set zone_a_start [expr {$plate_y + 1.2}]
set top_via [expr {$zone_a_start + 1.7}]
set first_top [expr {$zone_a_start + 2.6}]
set zone_b_start [expr {$first_top + ($top_count - 1) * $pitch + 0.75}]
set zone_b_height 5.0
set zone_c_start [expr {$plate_y + 1.2}]
set first_bottom [expr {$zone_c_start + 1.25}]
set row_pitch [expr {$zone_b_start + $zone_b_height + 0.75 + ($bottom_count - 1) * $pitch + $first_bottom}]

proc unit_x {column} {
    global column_pitch
    return [expr {$column * $column_pitch}]
}
proc unit_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}
proc top_track_y {row slot} {
    global first_top pitch
    return [expr {[unit_y $row] + $first_top + $slot * $pitch}]
}
proc bottom_track_y {row slot} {
    global first_bottom pitch
    return [expr {[unit_y $row] - $first_bottom - $slot * $pitch}]
}
# zone B lines, bottom up: shield, up track, shield, down track, shield
proc line_y {row line} {
    global zone_b_start
    return [expr {[unit_y $row] + $zone_b_start + 0.5 + $line * 1.0}]
}

# Trunks stand beside the array: vss, then the bottom plates under a vss plane on metal 3,
# then the switch nodes, whose tracks hop over the bottom-plate trunks on metal 4 so that no
# input capacitor's plates meet at a crossing, and outermost the virtual grounds.
set array_left [expr {[unit_x 0] + $plate_x0}]
set array_right [expr {[unit_x 19] + $plate_x1}]
set nets_of_side {vss}
foreach kind {bottom top} {
    foreach letter [dict keys $groups] {
        lassign [dict get $groups $letter] name top bottom
        set net [set $kind]
        if {![is_ground ${net}p] && $net ni $nets_of_side} {
            lappend nets_of_side $net
        }
    }
    if {$kind eq "bottom"} {
        lappend nets_of_side hop
    }
}
set hop_index [lsearch $nets_of_side hop]
proc trunk_x {side index} {
    global array_left array_right
    set offset [expr {2.0 + $index * 1.0}]
    if {$side eq "p"} {
        return [expr {$array_left - $offset}]
    }
    return [expr {$array_right + $offset}]
}
proc ground_trunk_x {side index} {
    global nets_of_side
    # shield, trunk, shield, trunk ...: trunks on odd slots
    return [trunk_x $side [expr {[llength $nets_of_side] + 1 + 2 * $index + 1}]]
}
proc ground_shield_x {side index} {
    global nets_of_side
    return [trunk_x $side [expr {[llength $nets_of_side] + 1 + 2 * $index}]]
}
set outer_left [expr {[ground_shield_x p 4] - 1.0}]
set outer_right [expr {[ground_shield_x n 4] + 1.0}]

# kit generator's unit, placed once a grid point
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load caparray -quiet

foreach unit $units {
    lassign $unit name column row top bottom side
    set x [unit_x $column]
    set y [unit_y $row]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $unit_cell child 0 0
    identify x${name}_${column}_$row
}

# where each net's stubs reach a track, and where stubs cross the zone B shield lines
set reach {}
set shield_gaps {}
proc note_reach {net x} {
    global reach
    dict lappend reach $net $x
}

# vss plane across every channel; stubs on metal 3 pass through slots cut for them
for {set row 0} {$row <= 9} {incr row} {
    rect m3 $array_left [expr {[unit_y $row] + $zone_a_start}] \
        $array_right [expr {[unit_y [expr {$row + 1}]] - $zone_c_start}]
}

# unit stubs
foreach unit $units {
    lassign $unit name column row top bottom side
    set x [unit_x $column]
    set y [unit_y $row]
    lassign $top_stub t0 t1
    set tc [expr {$x + ($t0 + $t1) / 2}]

    # bottom plate: metal 3 straight down into zone C
    set slot [lsearch [dict get $bottom_slots $row] [string range $bottom 0 end-1]]
    if {$bottom eq "vss"} { set slot 0 }
    lassign $bottom_stub x0 x1
    set ty [bottom_track_y $row $slot]
    hole m3 [expr {$x + $x0 - 0.4}] [expr {$ty - 0.65}] [expr {$x + $x1 + 0.4}] [expr {$y - $zone_c_start}]
    rect m3 [expr {$x + $x0}] [expr {$ty - 0.25}] [expr {$x + $x1}] [expr {$y - $plate_y + 0.1}]
    via2 [expr {$x + ($x0 + $x1) / 2}] $ty
    note_reach $bottom@bottom@$row [expr {$x + ($x0 + $x1) / 2}]

    if {[is_ground $top]} {
        # virtual ground: metal 4 over the plane to its zone B track
        set net [string range $top 0 end-1]
        if {[dict get $down_net $row] eq $net} {
            set ly [line_y [expr {$row - 1}] 3]
            rect m4 [expr {$x + $t0}] [expr {$ly - 0.25}] [expr {$x + $t1}] [expr {$y - $top_y}]
            note_reach $top@[expr {$row - 1}] $tc
            dict lappend shield_gaps [expr {$row - 1}],4 [expr {$x + $t0}]
        } else {
            set ly [line_y $row 1]
            rect m4 [expr {$x + $t0}] [expr {$y + $top_y}] [expr {$x + $t1}] [expr {$ly + 0.25}]
            note_reach $top@$row $tc
            dict lappend shield_gaps $row,0 [expr {$x + $t0}]
        }
    } else {
        # switch node or dummy: metal 4 off the plate, then metal 3 up into zone A
        set slot [lsearch [dict get $top_slots $row] [string range $top 0 end-1]]
        if {$top eq "vss"} { set slot 0 }
        set ty [top_track_y $row $slot]
        hole m3 [expr {$tc - 0.7}] [expr {$y + $top_via - 0.7}] [expr {$tc + 0.7}] [expr {$ty + 0.65}]
        rect m4 [expr {$x + $t0}] [expr {$y + $top_y}] [expr {$x + $t1}] [expr {$y + $top_via + 0.25}]
        via3 $tc [expr {$y + $top_via}]
        rect m3 [expr {$x + $t0}] [expr {$y + $top_via - 0.25}] [expr {$x + $t1}] [expr {$ty + 0.25}]
        via2 $tc $ty
        note_reach $top@top@$row $tc
    }
}

# vss lines on metal 4 between columns, from the top shield line of the channel below to the
# bottom one of the channel above, so no unit sees its neighbour's plates or stubs
for {set row 1} {$row <= 10} {incr row} {
    set y0 [expr {[line_y [expr {$row - 1}] 4] - 0.25}]
    set y1 [expr {[unit_y $row] + $plate_y}]
    if {$row <= 9} {
        set y1 [expr {[line_y $row 0] + 0.25}]
    }
    for {set column 1} {$column < 20} {incr column} {
        set x [unit_x $column]
        rect m4 [expr {$x + $column_shield_x0}] $y0 [expr {$x + $column_shield_x0 + 0.355}] $y1
    }
}

# zone A and C tracks on metal 2, from the unit farthest in to the trunk
set trunk_span {}
proc note_span {net y} {
    global trunk_span
    dict lappend trunk_span $net $y
}
for {set row 0} {$row <= 10} {incr row} {
    foreach kind {top bottom} {
        set nets [dict get [set ${kind}_slots] $row]
        for {set slot 0} {$slot < [llength $nets]} {incr slot} {
            set base [lindex $nets $slot]
            set ty [${kind}_track_y $row $slot]
            foreach side {p n} {
                set net $base$side
                if {$base eq "vss"} { set net vss }
                if {![dict exists $reach $net@$kind@$row]} continue
                set xs [dict get $reach $net@$kind@$row]
                set index [lsearch $nets_of_side $base]
                if {$base eq "vss"} {
                    # vss runs the whole row and meets both trunks
                    if {$side eq "n"} continue
                    set x0 [trunk_x p 0]
                    set x1 [trunk_x n 0]
                } elseif {$side eq "p"} {
                    set x0 [trunk_x p $index]
                    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
                } else {
                    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
                    set x1 [trunk_x n $index]
                }
                rect m2 [expr {$x0 - 0.25}] [expr {$ty - 0.25}] [expr {$x1 + 0.25}] [expr {$ty + 0.25}]
                if {$kind eq "top" && $base ne "vss"} {
                    # over the bottom-plate trunks on metal 4
                    set hop_start [trunk_x $side -1]
                    set hop_end [trunk_x $side $hop_index]
                    hole m2 [expr {min($hop_start, $hop_end) + 0.3}] [expr {$ty - 0.25}] \
                        [expr {max($hop_start, $hop_end) - 0.3}] [expr {$ty + 0.25}]
                    rect m4 [expr {min($hop_start, $hop_end) - 0.25}] [expr {$ty - 0.25}] \
                        [expr {max($hop_start, $hop_end) + 0.25}] [expr {$ty + 0.25}]
                    foreach hx [list $hop_start $hop_end] {
                        via2 $hx $ty
                        via3 $hx $ty
                    }
                }
                note_span $net $ty
            }
        }
    }
}

# zone B: vss planes on metals 2 and 3, shield lines and virtual-ground tracks on metal 4
for {set row 0} {$row <= 9} {incr row} {
    set y0 [expr {[unit_y $row] + $zone_b_start}]
    set y1 [expr {$y0 + $zone_b_height}]
    rect m2 [expr {[trunk_x p 0] - 0.25}] $y0 [expr {[trunk_x n 0] + 0.25}] $y1
    rect m3 $outer_left $y0 $outer_right $y1
    for {set column 0} {$column < 20} {incr column} {
        lassign $plane_via v0 v1
        set xc [expr {[unit_x $column] + ($v0 + $v1) / 2}]
        via2 $xc [expr {($y0 + $y1) / 2}]
    }
    foreach line {0 2 4} {
        set ly [line_y $row $line]
        rect m4 $outer_left [expr {$ly - 0.25}] $outer_right [expr {$ly + 0.25}]
        if {[dict exists $shield_gaps $row,$line]} {
            foreach gx [dict get $shield_gaps $row,$line] {
                hole m4 [expr {$gx - 0.5}] [expr {$ly - 0.25}] [expr {$gx + 1.0}] [expr {$ly + 0.25}]
                rect m4 $gx [expr {$ly - 0.25}] [expr {$gx + 0.5}] [expr {$ly + 0.25}]
            }
        }
        for {set column 0} {$column < 20} {incr column} {
            lassign $shield_via v0 v1
            via3 [expr {[unit_x $column] + ($v0 + $v1) / 2}] $ly
        }
    }
    # a vss break between the p and n ends of each track
    set centre [expr {([unit_x 9] + [unit_x 10]) / 2}]
    set up {}
    set down {}
    if {$row >= 1} { set up [dict get $up_net $row] }
    if {$row <= 8} { set down [dict get $down_net [expr {$row + 1}]] }
    foreach {line net} [list 1 $up 3 $down] {
        set ly [line_y $row $line]
        rect m4 [expr {$centre - 0.25}] [expr {$ly - 0.25}] [expr {$centre + 0.25}] [expr {$ly + 0.25}]
        via3 $centre $ly
        foreach side {p n} {
            if {$net eq "" || ![dict exists $reach $net$side@$row]} continue
            set xs [dict get $reach $net$side@$row]
            set index [lsearch $virtual_grounds $net]
            set tx [ground_trunk_x $side $index]
            if {$side eq "p"} {
                set x0 $tx
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            } else {
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
                set x1 $tx
            }
            rect m4 [expr {$x0 - 0.25}] [expr {$ly - 0.25}] [expr {$x1 + 0.25}] [expr {$ly + 0.25}]
            # drop to the trunk through a hole in the metal 3 plane
            hole m3 [expr {$tx - 0.75}] [expr {$ly - 1.2}] [expr {$tx + 0.75}] [expr {$ly + 0.65}]
            rect m3 [expr {$tx - 0.26}] [expr {$ly - 0.84}] [expr {$tx + 0.26}] [expr {$ly + 0.26}]
            via3 $tx $ly
            via2 $tx [expr {$ly - 0.6}]
            note_span $net$side $ly
            note_span $net$side [expr {$ly - 0.6}]
        }
    }
}

# vss plane over the bottom-plate trunks, under the hops; it meets the zone B planes
foreach side {p n} {
    set x0 [expr {[trunk_x $side -1] + ($side eq "p" ? -0.75 : 0.75)}]
    set x1 [expr {[trunk_x $side $hop_index] + ($side eq "p" ? 0.75 : -0.75)}]
    rect m3 [expr {min($x0, $x1)}] [expr {[bottom_track_y 0 0] - 0.5}] \
        [expr {max($x0, $x1)}] [expr {[top_track_y 10 0] + 0.5}]
}

# trunks: metal 1 for the switch and output nets and vss, metal 2 for the virtual grounds
set bottom [expr {[bottom_track_y 0 0] - 0.5}]
set top [expr {[top_track_y 10 0] + 0.5}]
foreach side {p n} {
    for {set index 0} {$index < [llength $nets_of_side]} {incr index} {
        set base [lindex $nets_of_side $index]
        if {$base eq "hop"} continue
        set net $base$side
        if {$base eq "vss"} { set net vss }
        if {![dict exists $trunk_span $net]} continue
        set ys [dict get $trunk_span $net]
        set tx [trunk_x $side $index]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        if {$base eq "vss"} {
            set y0 $bottom
            set y1 $top
        }
        rect m1 [expr {$tx - 0.25}] $y0 [expr {$tx + 0.25}] $y1
        foreach ty $ys {
            via1 $tx $ty
        }
        if {$base eq "vss"} {
            # vss trunk meets the zone B metal 2 planes, and taps the substrate once a row
            for {set row 0} {$row <= 9} {incr row} {
                via1 $tx [expr {[unit_y $row] + $zone_b_start + $zone_b_height / 2}]
            }
            for {set row 0} {$row <= 10} {incr row} {
                set cy [unit_y $row]
                rect psd [expr {$tx - 0.25}] [expr {$cy - 0.6}] [expr {$tx + 0.25}] [expr {$cy}]
                rect li [expr {$tx - 0.2}] [expr {$cy - 0.6}] [expr {$tx + 0.2}] [expr {$cy + 0.6}]
                rect psc [expr {$tx - 0.085}] [expr {$cy - 0.385}] [expr {$tx + 0.085}] [expr {$cy - 0.215}]
                rect mcon [expr {$tx - 0.085}] [expr {$cy + 0.215}] [expr {$tx + 0.085}] [expr {$cy + 0.385}]
            }
        }
        box [um [expr {$tx - 0.25}]] [um $y0] [um [expr {$tx + 0.25}]] [um [expr {$y0 + 0.5}]]
        label $net c m1
        port make
    }
    for {set index 0} {$index < 4} {incr index} {
        set net [lindex $virtual_grounds $index]$side
        set ys [dict get $trunk_span $net]
        set tx [ground_trunk_x $side $index]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        rect m2 [expr {$tx - 0.25}] $y0 [expr {$tx + 0.25}] $y1
        box [um [expr {$tx - 0.25}]] [um $y0] [um [expr {$tx + 0.25}]] [um [expr {$y0 + 0.5}]]
        label $net c m2
        port make
    }
    # vss lines between and beside the virtual-ground trunks, tied to the metal 3 planes
    for {set index 0} {$index <= 4} {incr index} {
        set tx [ground_shield_x $side $index]
        rect m2 [expr {$tx - 0.25}] $bottom [expr {$tx + 0.25}] $top
        for {set row 0} {$row <= 9} {incr row} {
            via2 $tx [expr {[unit_y $row] + $zone_b_start + 0.3}]
        }
    }
}

select top cell
cd $out_dir
save caparray
gds write caparray.gds
quit -noprompt
