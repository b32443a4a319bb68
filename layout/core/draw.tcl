# box and paint in um, for the layout scripts

proc area {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# substrate guard ring with metal1 over its four sides
proc substrate_ring {ring_left ring_bottom ring_right ring_top} {
    area $ring_left $ring_bottom $ring_right $ring_top
    sky130::subconn_guard_draw
    foreach x [list $ring_left $ring_right] {
        area [expr {$x - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
        sky130::mcon_draw vert
    }
    foreach y [list $ring_bottom $ring_top] {
        area [expr {$ring_left + 0.3}] [expr {$y - 0.085}] [expr {$ring_right - 0.3}] [expr {$y + 0.085}]
        sky130::mcon_draw horz
    }
}
