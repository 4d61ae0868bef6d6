# ---------------------------------------------------------------------------
# shapes.tcl  drawing and output helpers of the layout scripts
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

# GDS of the top cell, then Magic's extraction with coupling capacitance, every
# finger a device, for layout/merge_fingers.py
proc write_cell {name build} {
    select top cell
    puts "$name bbox [select bbox]"
    gds write $build/$name.gds
    cd $build
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${name}_fingers.spice
}
