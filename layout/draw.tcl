# Drawing helpers shared by the layout scripts, in um

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hole {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    erase $layer
}

# a contact of the given size centred on (x, y), with its two metals around it
proc via {layer size x y lower upper} {
    set half [expr {$size / 2.0}]
    set pad [expr {$half + 0.1}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { via via1 0.26 $x $y m1 m2 }
proc via2 {x y} { via via2 0.28 $x $y m2 m3 }
proc via3 {x y} { via via3 0.32 $x $y m3 m4 }
