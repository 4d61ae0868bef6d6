# ---------------------------------------------------------------------------
# lo_buffer.tcl  one LO phase driver, lo_buffer
# ---------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/... layout/lo_buffer.tcl

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# One row of inverters from in (left) to lo_p and lo_a (right), each inverter a
# pair of devices side by side under common gate bars. The pairs alternate
# N P, P N, so that neighbouring PMOS share one n-well island hanging from the
# vdd rail. Sizes come from the schematic each time the script runs.
set schematic     ip/lo_buffer.spice
set ports         {in lo_a lo_p vdd vss}
set stages        {1 2 5A 6A 3A 4A 3P 4P}

set strap_width   0.5
set strap_space   0.25
set stage_space   0.35
set pair_gap      1.2
set bar_height    0.5
set bar_overlap   0.25
set drain_width   0.5
set strip_max     1.0
set strip_gap     0.2
set track_width   0.6
set track_pitch   1.0
set output_extra  0.4
set rail_space    0.3
set rail_height   0.8
set well_margin   0.4
set well_below    0.5
set edge_space    1.0

set build         build/layout
file mkdir $build

# ---------------------------------------------------------------------------
# Schematic sizes
# ---------------------------------------------------------------------------
# Every XM line gives its nodes, model, w, l and nf; w is the total width.
proc read_devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {![regexp -nocase {^\s*(XM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name drain gate source body model rest]} continue
        set sizes [dict create nf 1]
        foreach item $rest {
            if {[regexp {^(\w+)=([0-9.eE+-]+)$} $item -> key value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {error "$path: $name has no $key"}
        }
        dict set devices [string toupper $name] [dict create drain $drain gate $gate \
            source $source model $model w [dict get $sizes w] l [dict get $sizes l] \
            nf [expr {int([dict get $sizes nf])}]]
    }
    return $devices
}

set devices [read_devices $schematic]
foreach stage $stages {
    foreach kind {N P} {
        if {![dict exists $devices XM$kind$stage]} {error "$schematic: no XM$kind$stage"}
    }
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source layout/shapes.tcl

# Tap strip with its metal1 and metal2, type psd (substrate) or nsd (n-well)
proc rail {type x0 y0 x1 y1} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
    via_area 1 [expr {$x0 + 0.1}] [expr {$y0 + 0.15}] [expr {$x1 - 0.1}] [expr {$y1 - 0.15}]
    rect m2 $x0 $y0 $x1 $y1
}

proc label_net {name layer x0 y0 x1 y1 {port 0}} {
    at $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {port make}
}

# Bounding box in um of one layer's paint inside a window, or {} if none
proc paint_box {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    select area $layer
    set found [select bbox]
    select clear
    set um {}
    foreach v $found {lappend um [expr {$v * 0.005}]}
    lassign $um u0 v0 u1 v1
    if {$u0 < $x0 - 0.001 || $u1 > $x1 + 0.001 || $v0 < $y0 - 0.001 || $v1 > $y1 + 0.001 || $u1 <= $u0} {
        return {}
    }
    return $um
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# The kit's device with a metal2 strip over each terminal: sources on the even
# columns, the outer ones, and drains on the odd. The source strip is on the
# rail side (top for PMOS), the drain strip toward the middle of the row.
# Fingers are rounded to 10 nm, so that the generator's half width stays on
# the 5 nm grid.
proc device_cell {name model kind w l nf} {
    global strip_max strip_gap
    set finger [expr {round(100.0 * $w / $nf) / 100.0}]
    set strip [expr {min($strip_max, ($finger - $strip_gap) / 2.0)}]
    if {$strip < 0.36} {error "$name: fingers of $finger um are too narrow for two strips"}

    set cell lo_buffer_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $finger l $l nf $nf guard 0]]
    lassign [paint_box [string tolower $kind]diff -500 -500 500 500] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 0.29) / $nf}]

    # gate pads, above and below the diffusion
    set upper [paint_box m1 [expr {$x0 - 0.5}] [expr {$y1 + 0.01}] [expr {$x1 + 0.5}] [expr {$y1 + 1.5}]]
    set lower [paint_box m1 [expr {$x0 - 0.5}] [expr {$y0 - 1.5}] [expr {$x1 + 0.5}] [expr {$y0 - 0.01}]]
    set pad_top [expr {$upper eq "" ? $y1 + 0.205 : [lindex $upper 1]}]
    set pad_bottom [expr {$lower eq "" ? $y0 - 0.205 : [lindex $lower 3]}]

    # strips
    set high [list [expr {$y1 - $strip}] $y1]
    set low [list $y0 [expr {$y0 + $strip}]]
    if {$kind eq "P"} {
        lassign $high s0 s1
        lassign $low d0 d1
    } else {
        lassign $low s0 s1
        lassign $high d0 d1
    }
    rect m2 $x0 $s0 $x1 $s1
    rect m2 $x0 $d0 $x1 $d1
    for {set c 0} {$c <= $nf} {incr c} {
        set x [expr {$x0 + 0.145 + $c * $pitch}]
        if {$c % 2 == 0} {
            via_area 1 [expr {$x - 0.13}] [expr {$s0 + 0.05}] [expr {$x + 0.13}] [expr {$s1 - 0.05}]
        } else {
            via_area 1 [expr {$x - 0.13}] [expr {$d0 + 0.05}] [expr {$x + 0.13}] [expr {$d1 - 0.05}]
        }
    }
    return [dict create cell $cell kind $kind x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        s0 $s0 s1 $s1 d0 $d0 d1 $d1 pad_top $pad_top pad_bottom $pad_bottom]
}

set geometry [dict create]
foreach stage $stages {
    foreach kind {N P} {
        set name XM$kind$stage
        set device [dict get $devices $name]
        set model [dict get $device model]
        if {![regexp "^sky130_fd_pr__[string tolower $kind]fet_" $model]} {
            error "$schematic: $name is a $model"
        }
        dict set geometry $name [device_cell $name $model $kind [dict get $device w] \
            [dict get $device l] [dict get $device nf]]
    }
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Device cells are centred on y = 0. Offsets below are of the placed devices.
load lo_buffer -silent
box values 0 0 0 0

proc place {name x} {
    global geometry
    set g [dict get $geometry $name]
    set shift [expr {$x - [dict get $g x0]}]
    box values [snap5 $shift]um 0um [snap5 $shift]um 0um
    getcell [dict get $g cell] child 0 0
    foreach key {x0 x1} {dict set geometry $name $key [snap5 [expr {[dict get $g $key] + $shift}]]}
}

set cursor 0.0
set plan {}
for {set i 0} {$i < [llength $stages]} {incr i} {
    set stage [lindex $stages $i]
    set pair [expr {$i % 2 == 0 ? [list XMN$stage XMP$stage] : [list XMP$stage XMN$stage]}]
    lassign $pair first second
    set strap [list $cursor [expr {$cursor + $strap_width}]]
    place $first [expr {$cursor + $strap_width + $strap_space}]
    set middle [expr {[dict get $geometry $first x1] + $pair_gap / 2}]
    place $second [expr {[dict get $geometry $first x1] + $pair_gap}]
    lappend plan [dict create stage $stage first $first second $second strap $strap middle $middle]
    set cursor [expr {[dict get $geometry $second x1] + $stage_space}]
}

set left [expr {-$edge_space}]
set right [expr {$cursor - $stage_space + $edge_space}]

# ---------------------------------------------------------------------------
# Gate bars and straps
# ---------------------------------------------------------------------------
# Each device's bars start at its own gate pads. The bars of a pair overlap in
# the gap and share their outer edges, and the strap on the left joins top and
# bottom.
set bar_top -1e9
set bar_bottom 1e9
foreach entry $plan {
    set first [dict get $geometry [dict get $entry first]]
    set second [dict get $geometry [dict get $entry second]]
    lassign [dict get $entry strap] sx0 sx1
    set middle [dict get $entry middle]
    set top [expr {max([dict get $first pad_top], [dict get $second pad_top]) + $bar_height}]
    set bottom [expr {min([dict get $first pad_bottom], [dict get $second pad_bottom]) - $bar_height}]
    foreach g [list $first $second] x0 [list $sx0 [expr {$middle - $bar_overlap}]] \
            x1 [list [expr {$middle + $bar_overlap}] [dict get $second x1]] {
        rect m1 $x0 [dict get $g pad_top] $x1 $top
        rect m1 $x0 $bottom $x1 [dict get $g pad_bottom]
    }
    rect m1 $sx0 $bottom $sx1 $top
    set bar_top [expr {max($bar_top, $top)}]
    set bar_bottom [expr {min($bar_bottom, $bottom)}]
}

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------
set vdd_y [expr {$bar_top + $rail_space}]
set vss_y [expr {$bar_bottom - $rail_space}]
rail nsd $left $vdd_y $right [expr {$vdd_y + $rail_height}]
rail psd $left [expr {$vss_y - $rail_height}] $right $vss_y
rect nwell [expr {$left - 0.25}] [expr {$vdd_y - 0.25}] [expr {$right + 0.25}] [expr {$vdd_y + $rail_height + 0.25}]

# One island for each run of neighbouring PMOS
set island {}
foreach entry $plan {
    foreach slot {first second} {
        set name [dict get $entry $slot]
        set g [dict get $geometry $name]
        if {[dict get $g kind] ne "P"} {
            if {$island ne ""} {
                lassign $island x0 y0 x1
                rect nwell $x0 $y0 $x1 $vdd_y
                set island {}
            }
            continue
        }
        set x0 [expr {[dict get $g x0] - $well_margin}]
        set x1 [expr {[dict get $g x1] + $well_margin}]
        set y0 [expr {[dict get $g y0] - $well_below}]
        if {$island ne ""} {
            lassign $island ix0 iy0
            set x0 $ix0
            set y0 [expr {min($y0, $iy0)}]
        }
        set island [list $x0 $y0 $x1]
    }
}
if {$island ne ""} {
    lassign $island x0 y0 x1
    rect nwell $x0 $y0 $x1 $vdd_y
}

# ---------------------------------------------------------------------------
# Sources and drains
# ---------------------------------------------------------------------------
# Sources run straight out to their rail over the gate bar; the drains of a
# pair meet on a metal2 bar in the gap, which the routing tracks tap.
set tracks {}
for {set k 0} {$k < 2} {incr k} {lappend tracks [expr {($k - 0.5) * $track_pitch}]}
set track_low [expr {[lindex $tracks 0] - $track_width / 2 - $output_extra}]
set track_high [expr {[lindex $tracks end] + $track_width / 2 + $output_extra}]

foreach entry $plan {
    set middle [dict get $entry middle]
    set low $track_low
    set high $track_high
    foreach slot {first second} {
        set g [dict get $geometry [dict get $entry $slot]]
        set x0 [dict get $g x0]
        set x1 [dict get $g x1]
        if {[dict get $g kind] eq "P"} {
            rect m2 $x0 [dict get $g s0] $x1 [expr {$vdd_y + $rail_height / 2}]
        } else {
            rect m2 $x0 [expr {$vss_y - $rail_height / 2}] $x1 [dict get $g s1]
        }
        if {$slot eq "first"} {
            rect m2 $x1 [dict get $g d0] [expr {$middle + $drain_width / 2}] [dict get $g d1]
        } else {
            rect m2 [expr {$middle - $drain_width / 2}] [dict get $g d0] $x0 [dict get $g d1]
        }
        set low [expr {min($low, [dict get $g d0])}]
        set high [expr {max($high, [dict get $g d1])}]
    }
    rect m2 [expr {$middle - $drain_width / 2}] $low [expr {$middle + $drain_width / 2}] $high
}

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
# Each net runs on metal3 from its driver's drain bar (or the left edge) to the
# straps it drives (or the right edge). Nets take the lowest free track.
set nets [dict create]
foreach entry $plan {
    set stage [dict get $entry stage]
    set device [dict get $devices XMN$stage]
    dict lappend nets [dict get $device drain] driver [dict get $entry middle]
    dict lappend nets [dict get $device gate] strap [expr {[lindex [dict get $entry strap] 0] + $strap_width / 2}]
}

set free [lrepeat [llength $tracks] -1e9]
set routes {}
foreach net [dict keys $nets] {
    set ends [dict get $nets $net]
    set xs {}
    set straps {}
    set driver ""
    foreach {role x} $ends {
        lappend xs $x
        if {$role eq "strap"} {lappend straps $x} else {set driver $x}
    }
    set x0 [expr {$driver eq "" ? $left : [tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {[llength $straps] == 0 ? $right : [tcl::mathfunc::max {*}$xs] + 0.3}]
    lappend routes [list $x0 $x1 $net $driver $straps]
}

set pins {}
foreach route [lsort -real -index 0 $routes] {
    lassign $route x0 x1 net driver straps
    set k 0
    while {$k < [llength $tracks] && [lindex $free $k] > $x0 - 0.5} {incr k}
    if {$k == [llength $tracks]} {error "routing: no free track for $net"}
    lset free $k $x1
    set y [lindex $tracks $k]
    set y0 [expr {$y - $track_width / 2}]
    set y1 [expr {$y + $track_width / 2}]

    # outputs are widened away from the other track, for the switch gate current
    if {[llength $straps] == 0} {
        if {$y < 0} {set y0 [expr {$y0 - $output_extra}]} else {set y1 [expr {$y1 + $output_extra}]}
    }

    rect m3 $x0 $y0 $x1 $y1
    if {$driver ne ""} {
        via_area 2 [expr {$driver - 0.2}] [expr {$y0 + 0.1}] [expr {$driver + 0.2}] [expr {$y1 - 0.1}]
        if {$net ni $ports} {
            label_net $net metal2 [expr {$driver - 0.2}] $y0 [expr {$driver + 0.2}] $y1
        }
    }
    foreach x $straps {
        rect m2 [expr {$x - $strap_width / 2}] $y0 [expr {$x + $strap_width / 2}] $y1
        via 1 $x $y 0.26 0.4
        via 2 $x $y
    }
    lappend pins $net [list $x0 $x1 $y0 $y1]
}

# ---------------------------------------------------------------------------
# Ports, in the order of the schematic
# ---------------------------------------------------------------------------
lassign [dict get $pins in] x0 x1 y0 y1
label_net in metal3 $left $y0 [expr {$left + 0.6}] $y1 1
foreach net {lo_a lo_p} {
    lassign [dict get $pins $net] x0 x1 y0 y1
    label_net $net metal3 [expr {$right - 0.6}] $y0 $right $y1 1
}
label_net vdd metal1 $left $vdd_y [expr {$left + 1.0}] [expr {$vdd_y + $rail_height}] 1
label_net vss metal1 $left [expr {$vss_y - $rail_height}] [expr {$left + 1.0}] $vss_y 1

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
write_cell lo_buffer $build
quit -noprompt
