# Switched-capacitor CMFB cell, drawn by the kit's Magic generators: shared by cmfb and cmfb_sum

# Twelve transmission gates stand in columns, n halves in a row at the bottom and p halves
# in a row above them, each row inside its own tap ring with its two clock buses. The channel
# between the rows holds one metal 3 track a net; the source and drain straps of a column
# cross it on metal 2, and the capacitors' plates come down to it on metal 4 from the row
# of capacitors at the top. The p half of the cell (ap, bp, outp) is on the left and the n
# half is its mirror image on the right; am, bm, cmc and vcmr sit on the axis.

source [file join [file dirname [info script]] draw.tcl]

# via1 onto a vertical metal 1 strip: the metals reach past the cut along the strip only
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# tap ring on the given centre lines: diffusion, contacts and local interconnect 0.17 um
# wide, metal 1 over it; the contacts stop short of the corners
proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set h 0.085
    foreach {layer inset width} [list $diffusion 0 $h li 0 $h m1 0 0.145 \
            $contact 0.45 $h mcon 0.45 $h] {
        set a [expr {$x0 + $inset}]
        set b [expr {$x1 - $inset}]
        set c [expr {$y0 + $inset}]
        set d [expr {$y1 - $inset}]
        set grow [expr {$inset == 0 ? $width : 0}]
        rect $layer [expr {$a - $grow}] [expr {$y0 - $width}] [expr {$b + $grow}] [expr {$y0 + $width}]
        rect $layer [expr {$a - $grow}] [expr {$y1 - $width}] [expr {$b + $grow}] [expr {$y1 + $width}]
        rect $layer [expr {$x0 - $width}] [expr {$c - $grow}] [expr {$x0 + $width}] [expr {$d + $grow}]
        rect $layer [expr {$x1 - $width}] [expr {$c - $grow}] [expr {$x1 + $width}] [expr {$d + $grow}]
    }
}

# channel tracks, bottom up: the p and n nets of a pair share one, either side of the axis
set tracks {cmc vcmo out vcmr a am b bm}
proc track_y {net} {
    global tracks
    set base [regsub {^(out|a|b)[pn]$} $net {\1}]
    return [expr {5.1 + [lsearch -exact $tracks $base] * 0.9}]
}

proc port_label {net layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make
}

# Draws the cell into build/layout/NAME.gds. Cc and Cs are {w l} of one MIM capacitor.
proc draw_cmfb {name cc cs} {
    set out_dir [file join [pwd] build layout]
    file mkdir $out_dir

    # device geometry from the kit generator, from each instance's origin: source and drain
    # strips at +-x_sd, their centre at y_sd, and the one gate contact's centre at y_gate
    set devices {
        nlvt {sky130_fd_pr__nfet_01v8_lvt 1.2 0.15 0.22 0.155 -0.72}
        n    {sky130_fd_pr__nfet_01v8 0.65 0.15 0.22 0.155 -0.445}
        plvt {sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 0.32 -0.18 0.35}
    }

    # columns, left to right: switch, n half, its gate, p gate, left net, right net
    set left_columns {
        ap_o nlvt ph2 ph2b outp ap
        ap_r nlvt ph1 ph1b ap   vcmo
        bp_r nlvt ph2 ph2b vcmo bp
        bp_o nlvt ph1 ph1b bp   outp
        am_o n    ph2 ph2b cmc  am
        am_r n    ph1 ph1b am   vcmr
    }
    set right_columns {
        bm_r n    ph2 ph2b vcmr bm
        bm_o n    ph1 ph1b bm   cmc
        bn_o nlvt ph1 ph1b outn bn
        bn_r nlvt ph2 ph2b bn   vcmo
        an_r nlvt ph1 ph1b vcmo an
        an_o nlvt ph2 ph2b an   outn
    }
    set columns [concat $left_columns $right_columns]
    set pitch 1.6
    set column_count [expr {[llength $columns] / 6}]

    # rows (um): n ring, n buses, n devices, p ring, p devices, p buses
    set n_ring {0.0 4.3}
    set n_bus {ph1 0.8 ph2 1.5}
    set y_n 2.75
    set p_ring {12.2 15.9}
    set y_p 13.3
    set p_bus {ph1b 14.4 ph2b 15.1}
    set ring_x 10.0
    set cap_bottom 17.2
    set cap_gap 1.2

    set cells {}
    foreach type [dict keys $devices] {
        lassign [dict get $devices $type] device w l
        if {[string index $type 0] eq "n"} {
            set contacts {topc 0 botc 1}
        } else {
            set contacts {topc 1 botc 0}
        }
        dict set cells $type [magic::gencell_makecell sky130::$device \
            w $w l $l nf 1 guard 0 {*}$contacts]
    }
    set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [lindex $cc 0] l [lindex $cc 1]]
    set cs_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [lindex $cs 0] l [lindex $cs 1]]
    load $name -quiet

    # net -> x of every strap or drop that meets its track
    set reach {}

    # transmission gates
    for {set index 0} {$index < $column_count} {incr index} {
        lassign [lrange $columns [expr {6 * $index}] [expr {6 * $index + 5}]] \
            switch n_type n_gate p_gate left right
        set xc [expr {($index - ($column_count - 1) / 2.0) * $pitch}]
        foreach {type y gate} [list $n_type $y_n $n_gate plvt $y_p $p_gate] {
            lassign [dict get $devices $type] device w l x_sd y_sd y_gate
            box [um $xc] [um $y] [um $xc] [um $y]
            getcell [dict get $cells $type] child 0 0
            identify x[string index $type 0]_$switch

            # gate contact to its bus
            set bus_y [dict get [expr {$type eq "plvt" ? $p_bus : $n_bus}] $gate]
            set pad_y [expr {$y + $y_gate}]
            rect m1 [expr {$xc - 0.145}] $pad_y [expr {$xc + 0.145}] \
                [expr {$bus_y + ($bus_y < $pad_y ? -0.19 : 0.19)}]
            via1 $xc $bus_y

            # source and drain onto the straps
            foreach side {-1 1} {
                set x [expr {$xc + $side * $x_sd}]
                via1 $x [expr {$y + $y_sd}]
                rect m2 $x [expr {$y + $y_sd - 0.19}] [expr {$xc + $side * 0.55}] [expr {$y + $y_sd + 0.19}]
            }
        }

        # straps across the channel, each meeting its own track
        foreach {side net} [list -1 $left 1 $right] {
            set x [expr {$xc + $side * 0.4}]
            rect m2 [expr {$x - 0.15}] [expr {$y_n - 0.1}] [expr {$x + 0.15}] [expr {$y_p - 0.3}]
            via2 $x [track_y $net]
            dict lappend reach $net $x
        }
    }

    # clock buses past the rings, labelled at the left
    foreach {bus y} [concat $n_bus $p_bus] {
        set x0 [expr {-$ring_x - 0.6}]
        rect m2 $x0 [expr {$y - 0.15}] [expr {$ring_x + 0.6}] [expr {$y + 0.15}]
        port_label $bus m2 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.3}] [expr {$y + 0.15}]
    }

    # tap rings: substrate around the n halves, well around the p halves
    lassign $n_ring y0 y1
    tap_ring psd psc -$ring_x $y0 $ring_x $y1
    port_label vss m1 [expr {-$ring_x - 0.145}] [expr {$y0 - 0.145}] [expr {-$ring_x + 0.145}] [expr {$y0 + 0.145}]
    lassign $p_ring y0 y1
    tap_ring nsd nsc -$ring_x $y0 $ring_x $y1
    rect nwell [expr {-$ring_x - 0.35}] [expr {$y0 - 0.35}] [expr {$ring_x + 0.35}] [expr {$y1 + 0.35}]
    port_label vdd m1 [expr {-$ring_x - 0.145}] [expr {$y1 - 0.145}] [expr {-$ring_x + 0.145}] [expr {$y1 + 0.145}]

    # Capacitors in one row, from the axis out: Cs of bank a, Cs of bank b, Cc. The n side's
    # are mirrored, so the generator's bottom-plate strip of every capacitor faces the
    # axis. Each plate comes down on metal 4 to its track: the top plate from the middle of
    # its capacitor, the bottom plate from the generator's strip at the plate's edge.
    set edge [expr {$cap_gap / 2}]
    foreach {cell size p_top n_top bottom} [list \
            $cs_cell $cs ap an am \
            $cs_cell $cs bp bn bm \
            $cc_cell $cc outp outn cmc] {
        lassign $size w l
        set half_width [expr {$w / 2.0 + 0.93}]
        set origin_x [expr {$edge + $half_width}]
        set origin_y [expr {$cap_bottom + $l / 2.0 + 0.2}]
        foreach {side top} [list -1 $p_top 1 $n_top] {
            set x [expr {$side * $origin_x}]
            box [um $x] [um $origin_y] [um $x] [um $origin_y]
            getcell $cell {*}[expr {$side < 0 ? "" : "h"}] child 0 0
            identify xc_$top

            set top_x [expr {$x + $side * 0.73}]
            set bottom_x [expr {$x - $side * ($w / 2.0 + 0.67)}]
            set plate_y [expr {$origin_y - $l / 2.0}]
            foreach {net drop_x width} [list $top $top_x 0.5 $bottom $bottom_x 0.48] {
                set track [track_y $net]
                rect m4 [expr {$drop_x - $width / 2}] [expr {$track - 0.26}] \
                    [expr {$drop_x + $width / 2}] [expr {$plate_y + 0.3}]
                via3 $drop_x $track
                dict lappend reach $net $drop_x
            }
        }
        set edge [expr {$edge + 2 * $half_width + $cap_gap}]
    }

    # tracks on metal 3, each from its first strap or drop to its last
    foreach net [dict keys $reach] {
        set xs [dict get $reach $net]
        set y [track_y $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        if {$net in {outp outn cmc vcmo vcmr}} {
            port_label $net m3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.3}] [expr {$y + 0.2}]
        }
    }

    select top cell
    cd $out_dir
    save $name
    gds write $name.gds
}
