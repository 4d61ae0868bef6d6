# ---------------------------------------------------------------------------
# shapes.tcl  drawing helpers shared by the layout scripts
# ---------------------------------------------------------------------------

proc snap5 {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc at {x0 y0 x1 y1} {
    box values [snap5 $x0]um [snap5 $y0]um [snap5 $x1]um [snap5 $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc via {level x y {w 0.32} {h 0.32}} {
    at [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    sky130::via${level}_draw
}

# Via arrays of a given level over a rectangle
proc via_area {level x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    sky130::via${level}_draw
}
