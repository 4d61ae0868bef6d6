# ---------------------------------------------------------------------------
# rf_core.tcl  LNA and both switch arrays of rf_core
# ---------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/... layout/rf_core.tcl

# ---------------------------------------------------------------------------
# Sizes (ip/lna.spice, ip/mixer_active.spice, ip/mixer_passive.spice)
# ---------------------------------------------------------------------------
set lna_w         300
set lna_l         0.3
set lna_nf        60
set lna_dummies   2

set active_w      64
set active_l      0.15
set active_nf     8

set passive_w     208
set passive_l     0.15
set passive_nf    26

# Gate of the passive switch of path k, bb<k> gated by lo_p<k+4>
set passive_lo    {4 5 6 7 0 1 2 3}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Each switch is split into two halves placed in mirror order (0 1 .. 7 7 .. 1 0),
# so every path has its centroid at the middle of the row and one half on each
# side of the rf feed.
set order         {0 1 2 3 4 5 6 7 7 6 5 4 3 2 1 0}
set gap           3.0
set reach         1.2
set drop_offset   0.95
set drop_width    0.5
set strip_inset   0.25
set strip_height  1.0
set bus_width     0.5
set bus_pitch     1.0
set tap_height    0.8
set row_space     0.6

set build         build/layout
file mkdir $build

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source layout/shapes.tcl

# Substrate tap strip with its metal1
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

proc label_port {name layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Diffusion box of the current cell in um
proc diffusion_box {} {
    box values -500um -500um 500um 500um
    select area ndiff
    set b [select bbox]
    select clear
    set um {}
    foreach v $b {lappend um [expr {$v * 0.005}]}
    return $um
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# A switch half: the kit's nfet with its gate bars, both strips and the via
# pads that the drops of the top cell land on. The gate stack sits on the left,
# the drain via on the right; a flipped instance swaps them.
proc switch_cell {name w l nf drain_on_top drop_x} {
    global reach drop_offset strip_inset strip_height
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 0]]
    lassign [diffusion_box] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 0.29) / $nf}]
    if {$drop_x eq ""} {set drop_x [expr {$x1 + $drop_offset}]}

    # gate bars
    set top [expr {$y1 + 0.275}]
    set bottom [expr {$y0 - 0.275}]
    rect m1 [expr {$x0 - $reach}] [expr {$top - 0.115}] $x1 [expr {$top + 0.415}]
    rect m1 [expr {$x0 - $reach}] [expr {$bottom - 0.415}] $x1 [expr {$bottom + 0.115}]
    foreach y [list [expr {$top + 0.2}] [expr {$bottom - 0.2}]] {
        via 1 [expr {$x0 - 0.35}] $y 0.26 0.26
        rect m2 [expr {$x0 - $reach}] [expr {$y - 0.18}] [expr {$x0 - 0.3}] [expr {$y + 0.18}]
        via 2 [expr {$x0 - $drop_offset}] $y
    }

    # strips
    set upper [list [expr {$y1 - $strip_inset - $strip_height}] [expr {$y1 - $strip_inset}]]
    set lower [list [expr {$y0 + $strip_inset}] [expr {$y0 + $strip_inset + $strip_height}]]
    if {$drain_on_top} {
        lassign $upper d0 d1
        lassign $lower s0 s1
    } else {
        lassign $lower d0 d1
        lassign $upper s0 s1
    }
    rect m2 $x0 $d0 [expr {$drop_x + 0.25}] $d1
    rect m2 $x0 $s0 $x1 $s1
    via_area 2 [expr {$drop_x - 0.16}] [expr {$d0 + 0.05}] [expr {$drop_x + 0.16}] [expr {$d1 - 0.05}]

    # drain on the even columns, the outer ones
    for {set c 0} {$c <= $nf} {incr c} {
        set x [expr {$x0 + 0.145 + $c * $pitch}]
        if {$c % 2 == 0} {
            via_area 1 [expr {$x - 0.13}] [expr {$d0 + 0.05}] [expr {$x + 0.13}] [expr {$d1 - 0.05}]
        } else {
            via_area 1 [expr {$x - 0.13}] [expr {$s0 + 0.05}] [expr {$x + 0.13}] [expr {$s1 - 0.05}]
        }
    }
    return [list $x0 $y0 $x1 $y1 $d0 $d1 $s0 $s1 $top $bottom $drop_x]
}

# The LNA: one row of fingers with dummies at both ends, contacted at the top
# only. Every dummy terminal is on the source net, so extraction shorts it out.
proc lna_cell {name w l nf dummies} {
    global strip_inset strip_height
    set total [expr {$nf + 2 * $dummies}]
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $total guard 0 botc 0]]
    lassign [diffusion_box] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 0.29) / $total}]
    set pad [expr {$l / 2 + 0.08}]
    set top [expr {$y1 + 0.275}]
    set first [expr {$x0 + 0.145 + ($dummies + 0.5) * $pitch}]
    set last [expr {$x0 + 0.145 + ($dummies + $nf - 0.5) * $pitch}]

    # gate bar over the active fingers
    rect m1 [expr {$first - $pad}] [expr {$top - 0.115}] [expr {$last + $pad}] [expr {$top + 0.415}]

    # strips, source on top
    set s0 [expr {$y1 - $strip_inset - $strip_height}]
    set s1 [expr {$y1 - $strip_inset}]
    set d0 [expr {$y0 + $strip_inset}]
    set d1 [expr {$y0 + $strip_inset + $strip_height}]
    set drain_first [expr {$x0 + 0.145 + ($dummies + 1) * $pitch}]
    set drain_last [expr {$x0 + 0.145 + ($dummies + $nf - 1) * $pitch}]
    rect m2 $x0 $s0 $x1 $s1
    rect m2 [expr {$drain_first - 0.18}] $d0 [expr {$drain_last + 0.18}] $d1

    for {set c 0} {$c <= $total} {incr c} {
        set x [expr {$x0 + 0.145 + $c * $pitch}]
        set inner [expr {$c - $dummies}]
        if {$inner > 0 && $inner < $nf && $inner % 2 == 1} {
            via_area 1 [expr {$x - 0.13}] [expr {$d0 + 0.05}] [expr {$x + 0.13}] [expr {$d1 - 0.05}]
        } else {
            via_area 1 [expr {$x - 0.13}] [expr {$s0 + 0.05}] [expr {$x + 0.13}] [expr {$s1 - 0.05}]
        }
    }

    # dummy gates to the source strip
    for {set f 0} {$f < $total} {incr f} {
        if {$f >= $dummies && $f < $dummies + $nf} continue
        set x [expr {$x0 + 0.145 + ($f + 0.5) * $pitch}]
        via 1 $x [expr {$top + 0.05}] 0.26 0.26
        rect m2 [expr {$x - 0.13}] [expr {$s1 - 0.1}] [expr {$x + 0.13}] [expr {$top + 0.23}]
    }
    return [list $x0 $y0 $x1 $y1 $d0 $d1 $s0 $s1 $top]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
set half_passive [expr {$passive_nf / 2}]
set half_active [expr {$active_nf / 2}]
lassign [switch_cell passive_half [expr {$passive_w / 2.0}] $passive_l $half_passive 1 ""] \
    px0 py0 px1 py1 pd0 pd1 ps0 ps1 ptop pbottom pdrop
lassign [switch_cell active_half [expr {$active_w / 2.0}] $active_l $half_active 0 $pdrop] \
    ax0 ay0 ax1 ay1 ad0 ad1 as0 as1 atop abottom adrop
lassign [lna_cell lna_device $lna_w $lna_l $lna_nf $lna_dummies] \
    lx0 ly0 lx1 ly1 ld0 ld1 ls0 ls1 ltop

# ---------------------------------------------------------------------------
# Rows, bottom to top
# ---------------------------------------------------------------------------
load rf_core -silent
box values 0 0 0 0

set pitch [expr {$px1 - $px0 + $gap}]
set halves [llength $order]
set left [expr {-($halves / 2.0 - 0.5) * $pitch + $px0 - $reach - 0.8}]
set right [expr {-$left}]
set ring_left [expr {$left - $tap_height}]
set ring_right [expr {$right + $tap_height}]
set pin_left [expr {$ring_left - 3.0}]

set lo_a_bus 0.0
set y [expr {8 * $bus_pitch + 0.5}]
set tap_bottom $y
set y [expr {$y + $tap_height + $row_space}]
set active_y [expr {$y - ($ay0 - 0.69)}]
set y [expr {$active_y + $ay1 + 0.69 + $row_space}]
set tap_active $y
set y [expr {$y + $tap_height + $row_space}]
set lna_y [expr {$y - ($ly0 - 0.3)}]
set y [expr {$lna_y + $ltop + 0.415 + $row_space}]
set tap_lna $y
set y [expr {$y + $tap_height + $row_space}]
set passive_y [expr {$y - ($py0 - 0.69)}]
set y [expr {$passive_y + $py1 + 0.69 + $row_space}]
set tap_top $y
set lo_p_bus [expr {$y + $tap_height + 0.5}]
set bb_bus [expr {$lna_y + ($ly0 + $ltop) / 2.0 - 4 * $bus_pitch + ($bus_pitch - $bus_width) / 2}]

proc bus_y {base k} {
    global bus_pitch
    return [expr {$base + $k * $bus_pitch}]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Halves left of the middle keep their gate drop on the outer side, so the right
# ones are flipped.
set centers {}
for {set i 0} {$i < $halves} {incr i} {
    set x [expr {($i - ($halves - 1) / 2.0) * $pitch}]
    lappend centers $x
    set flip [expr {$i >= $halves / 2 ? "h" : ""}]
    foreach {cell cy} [list passive_half $passive_y active_half $active_y] {
        box values [snap5 $x]um [snap5 $cy]um [snap5 $x]um [snap5 $cy]um
        if {$flip eq ""} {getcell $cell child 0 0} else {getcell $cell h child 0 0}
    }
}
box values 0um [snap5 $lna_y]um 0um [snap5 $lna_y]um
getcell lna_device child 0 0

# ---------------------------------------------------------------------------
# Substrate taps
# ---------------------------------------------------------------------------
foreach ty [list $tap_bottom $tap_active $tap_lna $tap_top] {
    tap $ring_left $ty $ring_right [expr {$ty + $tap_height}]
}
tap $ring_left $tap_bottom $left [expr {$tap_top + $tap_height}]
tap $right $tap_bottom $ring_right [expr {$tap_top + $tap_height}]

# ---------------------------------------------------------------------------
# Drops and buses
# ---------------------------------------------------------------------------
for {set k 0} {$k < 8} {incr k} {
    foreach base [list $lo_a_bus $bb_bus $lo_p_bus] {
        set b [bus_y $base $k]
        rect m4 $pin_left $b [expr {$right - 0.2}] [expr {$b + $bus_width}]
    }
}

set hw [expr {$drop_width / 2}]
for {set i 0} {$i < $halves} {incr i} {
    set k [lindex $order $i]
    set x [lindex $centers $i]
    set s [expr {$i >= $halves / 2 ? -1 : 1}]

    # passive gate, up to lo_p
    set gx [expr {$x + $s * ($px0 - $drop_offset)}]
    set b [bus_y $lo_p_bus [lindex $passive_lo $k]]
    rect m3 [expr {$gx - $hw}] [expr {$passive_y + $pbottom - 0.4}] [expr {$gx + $hw}] [expr {$b + $bus_width}]
    via 3 $gx [expr {$b + $bus_width / 2}]

    # active gate, down to lo_a
    set gx [expr {$x + $s * ($ax0 - $drop_offset)}]
    set b [bus_y $lo_a_bus $k]
    rect m3 [expr {$gx - $hw}] $b [expr {$gx + $hw}] [expr {$active_y + $atop + 0.4}]
    via 3 $gx [expr {$b + $bus_width / 2}]

    # baseband, passive drain to active drain, tapped by bb
    set dx [expr {$x + $s * $pdrop}]
    set b [bus_y $bb_bus $k]
    rect m3 [expr {$dx - $hw}] [expr {$active_y + $ad0}] [expr {$dx + $hw}] [expr {$passive_y + $pd1}]
    via 3 $dx [expr {$b + $bus_width / 2}]
}

# ---------------------------------------------------------------------------
# rf, y and vss_lna
# ---------------------------------------------------------------------------
set first [lindex $centers 0]
set last [lindex $centers end]
rect m2 [expr {$first + $px0}] [expr {$passive_y + $ps0}] [expr {$last - $px0}] [expr {$passive_y + $ps1}]
rect m2 [expr {$first + $ax0}] [expr {$active_y + $as0}] [expr {$last - $ax0}] [expr {$active_y + $as1}]

# Feeds at the half centres over the LNA, mirrored about the middle
set lna_reach [expr {($lx1 - $lx0) / 2 - 2.0}]
foreach x $centers {
    if {abs($x) > $lna_reach} continue
    rect m2 [expr {$x - 0.25}] [expr {$lna_y + $ltop + 0.07}] [expr {$x + 0.25}] [expr {$passive_y + $ps0 + 0.1}]
    via 1 $x [expr {$lna_y + $ltop + 0.2}] 0.26 0.26
    rect m2 [expr {$x - 0.5}] [expr {$active_y + $as1 - 0.1}] [expr {$x + 0.5}] [expr {$lna_y + $ld0 + 0.1}]
}
rect m2 $pin_left [expr {$lna_y + $ls0}] $lx0 [expr {$lna_y + $ls1}]

# ---------------------------------------------------------------------------
# Ports, in the order of the schematic
# ---------------------------------------------------------------------------
label_port rf metal2 -0.5 [expr {$passive_y + $ps0}] 0.5 [expr {$passive_y + $ps1}]
foreach {name base} [list bb $bb_bus lo_a $lo_a_bus lo_p $lo_p_bus] {
    for {set k 0} {$k < 8} {incr k} {
        set b [bus_y $base $k]
        label_port $name$k metal4 $pin_left $b [expr {$pin_left + 1.0}] [expr {$b + $bus_width}]
    }
}
label_port vss metal1 $ring_left $tap_bottom $left [expr {$tap_bottom + $tap_height}]
label_port vss_lna metal2 $pin_left [expr {$lna_y + $ls0}] [expr {$pin_left + 1.0}] [expr {$lna_y + $ls1}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
write_cell rf_core $build
quit -noprompt
