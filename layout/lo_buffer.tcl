# ---------------------------------------------------------------------------
# lo_buffer.tcl  one LO phase driver, lo_buffer
# ---------------------------------------------------------------------------
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/... layout/lo_buffer.tcl
# The outputs go to build/layout, or to the folder that LAYOUT_BUILD names.

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# One row of stages from in (left) to the refresh device XMR (right). A stage
# is one or more groups, each with its own gate strap and bars. An inverter is
# one group, its two devices side by side with their drains meeting in the
# gap. The pairs alternate N P, P N, so that neighbouring PMOS share one n-well
# island hanging from the vdd rail.
# The passive branch follows stage 2 and the active branch comes after it, so
# that n2 crosses only the NAND and stage 4P, and off and prev reach the left
# edge within about 13 um. in, prev and off meet the left edge on metal3, and
# lo_a the right edge next to stage 4A.
# The NAND of stage 3P is three groups, XMN3Q alone, XMN3P with XMP3Q (both
# on prev, drains on off) and XMP3P alone. XMN3P is drawn with its drain at
# the bottom, so that n3s joins XMN3Q's drain across a strap at the top, and
# XMP3Q's drain joins XMP3P's across the other strap at the bottom. XMP3Q,
# XMP3P and XMP4P share one n-well island.
# The coupling capacitors lie over the row, XC1 between metal3 and metal4 and
# XC2 between metal4 and metal5, with lo_p on metal4, so the routing tracks run
# on metal3 below the vss rail, clear of the plates. XMR and the keeper XMK,
# which stands upright, end the row beyond the plates, where lo_p comes down
# from metal4. A longer keeper makes the row taller.
# The tallest finger sets the height of the row. At the present sizes the cell
# is 46.6 x 16.8 um, its height set by the single 10 um fingers of XMN3P and
# XMN3Q and by three routing tracks, which in, off and prev fill at the left
# edge. An NMOS finger of more than about 14 um fails LU.2, because its far
# end lies more than 15 um from the vss tap.
set schematic     ip/lo_buffer.spice
set ports         {in lo_a lo_p rfsh vref prev off vdd vss}

# stages left to right, one group a line
set row {
    1   {XMN1  XMP1}
    2   {XMP2  XMN2}
    3P  {XMN3Q}
    3P  {XMN3P XMP3Q}
    3P  {XMP3P}
    4P  {XMP4P XMN4P}
    5A  {XMN5A XMP5A}
    6A  {XMP6A XMN6A}
    3A  {XMN3A XMP3A}
    4A  {XMP4A XMN4A}
}

# drain on the rail side
set flipped       {XMN3P}

# strips joined across a strap
set links         {XMN3Q drain XMN3P source  XMP3Q drain XMP3P drain}

# routed ports and the edge each one meets
set edges         {in left  prev left  off left  lo_a right}

set m2_space      0.14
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
set landing       0.7
set stack_size    0.5
set keeper_space  0.7

# Metal3 and metal4 of other nets keep 1.34 um from a MIM plate (capm.11,
# cap2m.11). XC1's end contact, drv on metal4, sits 0.25 um further out than
# the kit draws it for the same reason, since capm2 lies right above capm.
set plate_clear   1.4
set contact_reach 1.45
set via2_clear    0.15
set via4_size     1.18
set m5_surround   0.12

set build         [expr {[info exists env(LAYOUT_BUILD)] ? $env(LAYOUT_BUILD) : "build/layout"}]
file mkdir $build

# ---------------------------------------------------------------------------
# Schematic sizes
# ---------------------------------------------------------------------------
# Every XM line gives its nodes, model, w, l and nf, w being the total width;
# every XC line its plates (top first), model, w and l.
proc read_sizes {path name rest} {
    set sizes [dict create nf 1]
    foreach item $rest {
        if {[regexp {^(\w+)=([0-9.eE+-]+)$} $item -> key value]} {
            dict set sizes [string tolower $key] $value
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {error "$path: $name has no $key"}
    }
    return $sizes
}

proc read_devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set devices [dict create]
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp -nocase {^\s*\.subckt\s+\S+\s+(.*)$} $line -> pins]} {
            dict set devices .pins [string trim $pins]
        } elseif {[regexp -nocase {^\s*(XM\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name drain gate source body model rest]} {
            set sizes [read_sizes $path $name $rest]
            dict set devices [string toupper $name] [dict create drain $drain gate $gate \
                source $source model $model w [dict get $sizes w] l [dict get $sizes l] \
                nf [expr {int([dict get $sizes nf])}]]
        } elseif {[regexp -nocase {^\s*(XC\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} \
                $line -> name top bottom model rest]} {
            set sizes [read_sizes $path $name $rest]
            dict set devices [string toupper $name] [dict create top $top bottom $bottom \
                model $model w [dict get $sizes w] l [dict get $sizes l]]
        }
    }
    return $devices
}

set devices [read_devices $schematic]
if {![dict exists $devices .pins] || [list {*}[dict get $devices .pins]] ne $ports} {
    error "$schematic: ports are not $ports"
}
set drawn {XMR XMK XC1 XC2}
foreach {stage group} $row {
    if {[llength $group] < 1 || [llength $group] > 2} {error "layout: a group holds one or two devices"}
    lappend drawn {*}$group
}
foreach name $drawn {
    if {![dict exists $devices $name]} {error "$schematic: no $name"}
}
foreach name [dict keys $devices X*] {
    if {$name ni $drawn} {error "$schematic: $name is not drawn"}
}

# Devices under one strap share their gate, and a pair its drain
foreach {stage group} $row {
    lassign $group first second
    if {$second eq ""} continue
    foreach key {gate drain} {
        if {[dict get $devices $first $key] ne [dict get $devices $second $key]} {
            error "$schematic: $first and $second differ in $key, the layout joins them"
        }
    }
}
foreach {a a_side b b_side} $links {
    if {[dict get $devices $a $a_side] ne [dict get $devices $b $b_side]} {
        error "$schematic: $a $a_side and $b $b_side differ, the layout joins them"
    }
}

# The drawing below holds these nets; a schematic that moves them fails here
set top_plate [dict get $devices XC1 top]
set plate_net [dict get $devices XC1 bottom]
set vref      [dict get $devices XMR source]
set expected [list \
    XC1 model sky130_fd_pr__cap_mim_m3_1  XC2 model sky130_fd_pr__cap_mim_m3_2 \
    XC2 top $plate_net  XC2 bottom $top_plate  XMN4P drain $plate_net \
    XMR drain $top_plate  XMR gate rfsh  XMK drain $top_plate  XMK gate vdd  XMK source $vref]
foreach {name key value} $expected {
    if {[dict get $devices $name $key] ne $value} {
        error "$schematic: $name $key is [dict get $devices $name $key], the layout draws $value"
    }
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
source layout/shapes.tcl

# Tap strip with its metal1, and metal2 over it unless bare
proc rail {type x0 y0 x1 y1 {bare 0}} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
    if {$bare} return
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
# rail side (top for PMOS), the drain strip toward the middle of the row, and
# the other way round for a flipped device. Fingers are rounded to 10 nm, so
# that the generator's half width stays on the 5 nm grid.
proc device_cell {name model kind w l nf {flip 0}} {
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
    if {($kind eq "P") != $flip} {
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
    return [dict create cell $cell kind $kind flip $flip x0 $x0 y0 $y0 x1 $x1 y1 $y1 \
        s0 $s0 s1 $s1 d0 $d0 d1 $d1 pad_top $pad_top pad_bottom $pad_bottom]
}

# Lower and upper edge of a device's source or drain strip
proc strip {g side} {
    set key [expr {$side eq "source" ? "s" : "d"}]
    return [list [dict get $g ${key}0] [dict get $g ${key}1]]
}

# The keeper, one long finger along x with its gate pad below, placed turned
# by 90 degrees
proc keeper_cell {name model w l} {
    set cell lo_buffer_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 guard 0 topc 0]]
    lassign [paint_box ndiff -500 -500 500 500] x0 y0 x1 y1
    set pad [paint_box m1 [expr {$x0 + 0.35}] [expr {$y0 - 1.5}] [expr {$x1 - 0.35}] [expr {$y0 - 0.01}]]
    if {$pad eq ""} {error "$name: no gate pad below the diffusion"}
    return [dict create cell $cell diff [list $x0 $y0 $x1 $y1] pad $pad]
}

# A box of a cell placed turned by 90 degrees at x, y
proc turned {box x y} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$y0 + $x}] [expr {$y - $x1}] [expr {$y1 + $x}] [expr {$y - $x0}]]
}

# A MIM capacitor and its plate in the cell's own coordinates; for XC1 also the
# metal4 pad of the end contact that ties its bottom plate up.
proc cap_cell {name model w l {options {}}} {
    set cell lo_buffer_[string tolower $name]
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list w $w l $l] $options]
    set layer [expr {[string match *_m3_2 $model] ? "mimcap2" : "mimcap"}]
    lassign [paint_box $layer -100 -100 100 100] x0 y0 x1 y1
    set geometry [dict create cell $cell x0 $x0 y0 $y0 x1 $x1 y1 $y1]
    if {$layer eq "mimcap"} {
        set pad [paint_box m4 [expr {$x1 + 0.2}] [expr {$y0 - 1.0}] [expr {$x1 + 5.0}] [expr {$y1 + 1.0}]]
        if {$pad eq ""} {error "$name: no end contact on metal4"}
        dict set geometry pad $pad
    }
    return $geometry
}

set geometry [dict create]
set stage_of [dict create]
foreach {stage group} $row {
    foreach name $group {
        dict set stage_of $name $stage
        set device [dict get $devices $name]
        set model [dict get $device model]
        if {![regexp {^sky130_fd_pr__([np])fet_} $model -> kind]} {
            error "$schematic: $name is a $model"
        }
        dict set geometry $name [device_cell $name $model [string toupper $kind] [dict get $device w] \
            [dict get $device l] [dict get $device nf] [expr {$name in $flipped}]]
    }
}

set device [dict get $devices XMR]
dict set geometry XMR [device_cell XMR [dict get $device model] N [dict get $device w] \
    [dict get $device l] [dict get $device nf]]
set device [dict get $devices XMK]
if {[dict get $device nf] != 1} {error "$schematic: XMK is drawn as one finger"}
set keeper [keeper_cell XMK [dict get $device model] [dict get $device w] [dict get $device l]]

set device [dict get $devices XC1]
set lower_cap [cap_cell XC1 [dict get $device model] [dict get $device w] [dict get $device l] \
    [list end_spacing $contact_reach]]
set device [dict get $devices XC2]
set upper_cap [cap_cell XC2 [dict get $device model] [dict get $device w] [dict get $device l]]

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
foreach {stage group} $row {
    lassign $group first second
    set strap [list $cursor [expr {$cursor + $strap_width}]]
    place $first [expr {$cursor + $strap_width + $strap_space}]
    set entry [dict create stage $stage devices $group strap $strap]
    set last $first
    if {$second ne ""} {
        dict set entry middle [expr {[dict get $geometry $first x1] + $pair_gap / 2}]
        place $second [expr {[dict get $geometry $first x1] + $pair_gap}]
        set last $second
    }
    lappend plan $entry
    set cursor [expr {[dict get $geometry $last x1] + $stage_space}]
}

# Refresh device, with its gate strap on its left like a stage
set refresh_strap [list $cursor [expr {$cursor + $strap_width}]]
place XMR [expr {$cursor + $strap_width + $strap_space}]
set refresh [dict get $geometry XMR]

# Keeper, upright, its gate pad on the left and its drain at the top
set kx [snap5 [expr {[dict get $refresh x1] + $stage_space - [lindex [dict get $keeper pad] 1]}]]
box values ${kx}um 0um ${kx}um 0um
getcell [dict get $keeper cell] 90 child 0 0
lassign [turned [dict get $keeper diff] $kx 0] kx0 ky0 kx1 ky1
lassign [turned [dict get $keeper pad] $kx 0] gx0 gy0 gx1 gy1

# ---------------------------------------------------------------------------
# Gate bars and straps
# ---------------------------------------------------------------------------
# Each device's bars start at its own gate pads. The bars of a pair overlap in
# the gap and share their outer edges. The strap on the left joins top and
# bottom and reaches the outer edges of its whole stage, so that its metal2
# stops below the stage's lowest pad, clear of the links that cross it.
proc group_levels {entry} {
    global geometry bar_height
    set top -1e9
    set bottom 1e9
    foreach name [dict get $entry devices] {
        set g [dict get $geometry $name]
        set top [expr {max($top, [dict get $g pad_top] + $bar_height)}]
        set bottom [expr {min($bottom, [dict get $g pad_bottom] - $bar_height)}]
    }
    return [list $top $bottom]
}

set levels [dict create]
foreach entry $plan {
    lassign [group_levels $entry] top bottom
    set stage [dict get $entry stage]
    if {[dict exists $levels $stage]} {
        lassign [dict get $levels $stage] upper lower
        set top [expr {max($top, $upper)}]
        set bottom [expr {min($bottom, $lower)}]
    }
    dict set levels $stage [list $top $bottom]
}

set bar_top -1e9
set bar_bottom 1e9
set staged {}
foreach entry $plan {
    lassign [group_levels $entry] top bottom
    lassign [dict get $entry strap] sx0 sx1
    lassign [dict get $entry devices] first second
    foreach name [dict get $entry devices] {
        set g [dict get $geometry $name]
        if {$second eq ""} {
            set x0 $sx0
            set x1 [dict get $g x1]
        } elseif {$name eq $first} {
            set x0 $sx0
            set x1 [expr {[dict get $entry middle] + $bar_overlap}]
        } else {
            set x0 [expr {[dict get $entry middle] - $bar_overlap}]
            set x1 [dict get $g x1]
        }
        rect m1 $x0 [dict get $g pad_top] $x1 $top
        rect m1 $x0 $bottom $x1 [dict get $g pad_bottom]
    }
    lassign [dict get $levels [dict get $entry stage]] top bottom
    rect m1 $sx0 $bottom $sx1 $top
    set bar_top [expr {max($bar_top, $top)}]
    set bar_bottom [expr {min($bar_bottom, $bottom)}]
    lappend staged [dict merge $entry [dict create bottom $bottom]]
}
set plan $staged

lassign $refresh_strap sx0 sx1
set top [expr {[dict get $refresh pad_top] + $bar_height}]
set bottom [expr {[dict get $refresh pad_bottom] - $bar_height}]
rect m1 $sx0 [dict get $refresh pad_top] [dict get $refresh x1] $top
rect m1 $sx0 $bottom [dict get $refresh x1] [dict get $refresh pad_bottom]
rect m1 $sx0 $bottom $sx1 $top
set bar_top [expr {max($bar_top, $top)}]
set bar_bottom [expr {min($bar_bottom, $bottom)}]

# the keeper's terminal pads keep keeper_space from the rails
set vdd_y [expr {max($bar_top + $rail_space, $ky1 + $keeper_space)}]
set vss_y [expr {min($bar_bottom - $rail_space, $ky0 - $keeper_space)}]

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# Both plates end plate_clear short of the refresh device and stand plate_clear
# above the routing band, which starts at the vss rail's lower edge. XC1 is
# mirrored, so that its end contact (drv) is at the left, where metal3 and
# metal5 are joined; XC2's end contact (lo_p) stays at the right.
set band_top [expr {$vss_y - $rail_height}]
set cap_x1 [expr {[dict get $refresh x0] - $plate_clear}]
set cap_x0 [expr {$cap_x1 - [dict get $devices XC1 w]}]
set cap_y0 [expr {$band_top + $plate_clear}]
set cap_y1 [expr {$cap_y0 + [dict get $devices XC1 l]}]

set dx [snap5 [expr {$cap_x0 + [dict get $lower_cap x1]}]]
set dy [snap5 [expr {$cap_y0 - [dict get $lower_cap y0]}]]
box values ${dx}um ${dy}um ${dx}um ${dy}um
getcell [dict get $lower_cap cell] h child 0 0
lassign [dict get $lower_cap pad] px0 py0 px1 py1
set junction [list [expr {$dx - $px0 - $via4_size}] [expr {$py0 + $dy}] [expr {$dx - $px0}] [expr {$py1 + $dy}]]

set dx [snap5 [expr {$cap_x0 - [dict get $upper_cap x0]}]]
set dy [snap5 [expr {$cap_y0 - [dict get $upper_cap y0]}]]
box values ${dx}um ${dy}um ${dx}um ${dy}um
getcell [dict get $upper_cap cell] child 0 0
set cap2_x1 [expr {$cap_x0 + [dict get $devices XC2 w]}]
set cap2_y1 [expr {$cap_y0 + [dict get $devices XC2 l]}]

# drv: metal4 pad of XC1's end contact up to XC2's top plate
via_area 4 {*}$junction
lassign $junction jx0 jy0 jx1 jy1
rect m5 [expr {$jx0 - $m5_surround}] [expr {$jy0 - $m5_surround}] [expr {$cap_x0 + 2.0}] [expr {$jy1 + $m5_surround}]

set left [expr {min(-$edge_space, $jx0 - $m5_surround)}]
set right [expr {$kx0 + $landing + $edge_space}]

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------
# The vss rail has no metal2, so that gate straps and drain bars cross it on
# their way down to the routing band.
rail nsd $left $vdd_y $right [expr {$vdd_y + $rail_height}]
rail psd $left [expr {$vss_y - $rail_height}] $right $vss_y 1
rect nwell [expr {$left - 0.25}] [expr {$vdd_y - 0.25}] [expr {$right + 0.25}] [expr {$vdd_y + $rail_height + 0.25}]

# One island for each run of neighbouring PMOS
set island {}
foreach entry $plan {
    foreach name [dict get $entry devices] {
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
# Terminals on a device's own rail run straight out to it over the gate bar,
# NMOS onto the bare vss rail through their own via1, and a device with both on
# its rail is covered whole. The drains of a pair meet on a metal2 bar
# in the gap, which runs down to the routing band.
set joined [dict create]
foreach entry $plan {
    foreach name [dict get $entry devices] {
        set g [dict get $geometry $name]
        set x0 [dict get $g x0]
        set x1 [dict get $g x1]
        set rail [expr {[dict get $g kind] eq "P" ? "vdd" : "vss"}]
        set outer [expr {[dict get $g flip] ? "drain" : "source"}]
        set reach {}
        foreach side {source drain} {
            set net [dict get $devices $name $side]
            if {$net in {vdd vss} && $net ne $rail} {error "layout: $name has its $side on $net"}
            if {$net ne $rail} continue
            if {$side ne $outer && [dict get $devices $name $outer] ne $rail} {
                error "layout: $name reaches $rail only from its inner strip"
            }
            lappend reach {*}[strip $g $side]
            dict set joined $name $side 1
        }
        if {$reach eq ""} continue
        if {$rail eq "vdd"} {
            rect m2 $x0 [tcl::mathfunc::min {*}$reach] $x1 [expr {$vdd_y + $rail_height / 2}]
        } else {
            rect m2 $x0 [expr {$vss_y - $rail_height}] $x1 [tcl::mathfunc::max {*}$reach]
            via_area 1 [expr {$x0 + 0.1}] [expr {$vss_y - $rail_height + 0.15}] \
                [expr {$x1 - 0.1}] [expr {$vss_y - 0.15}]
        }
    }
}

foreach entry $plan {
    lassign [dict get $entry devices] first second
    if {$second eq ""} continue
    set middle [dict get $entry middle]
    set low 1e9
    set high -1e9
    foreach name [list $first $second] {
        set g [dict get $geometry $name]
        if {$name eq $first} {
            rect m2 [dict get $g x1] [dict get $g d0] [expr {$middle + $drain_width / 2}] [dict get $g d1]
        } else {
            rect m2 [expr {$middle - $drain_width / 2}] [dict get $g d0] [dict get $g x0] [dict get $g d1]
        }
        set low [expr {min($low, [dict get $g d0])}]
        set high [expr {max($high, [dict get $g d1])}]
        dict set joined $name drain 1
    }
    rect m2 [expr {$middle - $drain_width / 2}] $low [expr {$middle + $drain_width / 2}] $high
}

# Links between groups of one stage
# Each runs on the level of the second strip across the strap between the two
# groups, then up or down the first device to its own strip.
set driven {}
foreach entry $plan {
    if {[llength [dict get $entry devices]] == 2} {
        lappend driven [dict get $devices [lindex [dict get $entry devices] 0] drain]
    }
}
foreach {a a_side b b_side} $links {
    if {[dict get $stage_of $a] ne [dict get $stage_of $b]} {
        error "layout: $a and $b are linked but lie in different stages"
    }
    set ga [dict get $geometry $a]
    set gb [dict get $geometry $b]
    lassign [strip $ga $a_side] a0 a1
    lassign [strip $gb $b_side] b0 b1
    if {[dict get $ga x0] > [dict get $gb x0]} {
        set hx0 [dict get $gb x1]
        set hx1 [dict get $ga x1]
    } else {
        set hx0 [dict get $ga x0]
        set hx1 [dict get $gb x0]
    }
    set y0 [expr {min($a0, $b0)}]
    set y1 [expr {max($a1, $b1)}]
    lassign [strip $ga [expr {$a_side eq "source" ? "drain" : "source"}]] o0 o1
    if {$y1 + $m2_space > $o0 && $y0 - $m2_space < $o1} {
        error "layout: the link from $a to $b comes too close to the other strip of $a"
    }
    rect m2 $hx0 $b0 $hx1 $b1
    rect m2 [dict get $ga x0] $y0 [dict get $ga x1] $y1
    set net [dict get $devices $a $a_side]
    if {$net ni $ports && $net ni $driven} {
        set x [expr {($hx0 + $hx1) / 2}]
        label_net $net metal2 [expr {$x - 0.1}] $b0 [expr {$x + 0.1}] $b1
    }
    dict set joined $a $a_side 1
    dict set joined $b $b_side 1
}

foreach entry $plan {
    foreach name [dict get $entry devices] {
        foreach side {source drain} {
            if {![dict exists $joined $name $side]} {
                error "layout: the $side of $name ([dict get $devices $name $side]) is not drawn"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
# Each net runs on metal3 in the band below the vss rail, from its driver's
# drain bar to the straps it drives, and a routed port on to its edge. It takes
# the highest free track. Drain bars and straps come down on metal2. The
# plate net goes up instead: its drain bar meets a metal3 tab of XC1's bottom
# plate, whose via2 stays via2_clear outside capm (capm.8).
set nets [dict create]
foreach entry $plan {
    lassign [dict get $entry devices] first second
    set device [dict get $devices $first]
    if {$second ne ""} {
        dict lappend nets [dict get $device drain] driver [dict get $entry middle]
    }
    dict lappend nets [dict get $device gate] strap \
        [list [expr {[lindex [dict get $entry strap] 0] + $strap_width / 2}] [dict get $entry bottom]]
}

set routes {}
foreach net [dict keys $nets] {
    set xs {}
    set straps {}
    set driver ""
    foreach {role value} [dict get $nets $net] {
        if {$role eq "strap"} {
            lappend straps $value
            lappend xs [lindex $value 0]
        } else {
            if {$driver ne ""} {error "routing: $net has two drivers"}
            set driver $value
            lappend xs $value
        }
    }
    set edge [expr {[dict exists $edges $net] ? [dict get $edges $net] : ""}]
    if {$driver eq "" && $edge ne "left"} {error "routing: $net has no driver"}
    if {$net eq $plate_net} {
        if {$driver eq "" || [llength $straps] > 0} {error "routing: $net must only drive the plates"}
        set plate_driver $driver
        continue
    }
    if {[llength $straps] == 0 && $edge ne "right"} {error "routing: $net drives nothing"}
    set x0 [expr {$edge eq "left" ? $left : [tcl::mathfunc::min {*}$xs] - 0.3}]
    set x1 [expr {$edge eq "right" ? $right : [tcl::mathfunc::max {*}$xs] + 0.3}]
    lappend routes [list $x0 $x1 $net $driver $straps]
}

# Tracks, outputs widened for the switch gate current. Other nets on a widened
# track keep to its upper edge and the plain width, to save wiring capacitance.
set free {}
set assigned {}
foreach route [lsort -real -index 0 $routes] {
    lassign $route x0 x1 net driver straps
    set k 0
    while {$k < [llength $free] && [lindex $free $k] > $x0 - 0.5} {incr k}
    if {$k == [llength $free]} {lappend free $x1} else {lset free $k $x1}
    lappend assigned [list $k {*}$route]
}
set widths [lrepeat [llength $free] $track_width]
foreach route $assigned {
    lassign $route k x0 x1 net driver straps
    if {[llength $straps] == 0} {lset widths $k [expr {$track_width + $output_extra}]}
}
set tracks {}
set y $band_top
foreach width $widths {
    lappend tracks [list [expr {$y - $width}] $y]
    set y [expr {$y - $width - ($track_pitch - $track_width)}]
}

set pins {}
foreach route $assigned {
    lassign $route k x0 x1 net driver straps
    lassign [lindex $tracks $k] y0 y1
    if {[llength $straps] > 0} {set y0 [expr {$y1 - $track_width}]}
    set y [expr {($y0 + $y1) / 2}]
    rect m3 $x0 $y0 $x1 $y1
    if {$driver ne ""} {
        rect m2 [expr {$driver - $drain_width / 2}] $y0 [expr {$driver + $drain_width / 2}] 0
        via_area 2 [expr {$driver - 0.2}] [expr {$y0 + 0.1}] [expr {$driver + 0.2}] [expr {$y1 - 0.1}]
        if {$net ni $ports} {
            label_net $net metal2 [expr {$driver - 0.2}] $y0 [expr {$driver + 0.2}] $y1
        }
    }
    foreach strap $straps {
        lassign $strap x bottom
        rect m2 [expr {$x - $strap_width / 2}] $y0 [expr {$x + $strap_width / 2}] [expr {$bottom + $bar_height}]
        via_area 1 [expr {$x - 0.2}] [expr {$bottom + 0.05}] [expr {$x + 0.2}] [expr {$bottom + $bar_height - 0.05}]
        via 2 $x $y
    }
    lappend pins $net [list $x0 $x1 $y0 $y1]
}

set via_y1 [expr {$cap_y0 - $via2_clear}]
set via_y0 [expr {$via_y1 - 0.32}]
rect m2 [expr {$plate_driver - $drain_width / 2}] [expr {$via_y0 - 0.05}] [expr {$plate_driver + $drain_width / 2}] 0
via_area 2 [expr {$plate_driver - 0.2}] $via_y0 [expr {$plate_driver + 0.2}] $via_y1
rect m3 [expr {$plate_driver - 0.3}] [expr {$via_y0 - 0.1}] [expr {$plate_driver + 0.3}] $cap_y0
label_net $plate_net metal2 [expr {$plate_driver - 0.2}] [expr {$via_y0 - 0.05}] \
    [expr {$plate_driver + 0.2}] $via_y1

# ---------------------------------------------------------------------------
# Refresh device and keeper
# ---------------------------------------------------------------------------
# lo_p: XMR's drain strip and the keeper's upper pad go up to metal4, which
# runs on to the right edge. vref: XMR's source strip runs over the keeper's
# gate pad to a metal2 strap down to the keeper's lower pad.
set x0 [dict get $refresh x0]
set x1 [dict get $refresh x1]
set d0 [dict get $refresh d0]
set d1 [dict get $refresh d1]
via_area 2 [expr {$x0 + 0.1}] [expr {$d0 + 0.1}] [expr {$x1 - 0.1}] [expr {$d1 - 0.1}]
via_area 3 [expr {$x0 + 0.1}] [expr {$d0 + 0.1}] [expr {$x1 - 0.1}] [expr {$d1 - 0.1}]

rect m1 $kx0 [expr {$ky1 - 0.29}] [expr {$kx0 + $landing}] [expr {$ky1 + $stack_size - 0.05}]
set stack [list [expr {$kx0 + 0.1}] [expr {$ky1 - 0.15}] [expr {$kx0 + 0.1 + $stack_size}] [expr {$ky1 - 0.15 + $stack_size}]]
foreach level {1 2 3} {via_area $level {*}$stack}

set lo_p_y0 [expr {min($cap_y0 - 0.4, $d0)}]
set lo_p_y1 [expr {max($cap2_y1 + 0.4, [lindex $stack 3] + 0.1)}]
rect m4 $cap2_x1 $lo_p_y0 $right $lo_p_y1

set s0 [dict get $refresh s0]
set s1 [dict get $refresh s1]
rect m1 $kx0 [expr {$ky0 - $stack_size + 0.05}] [expr {$kx0 + $landing}] [expr {$ky0 + 0.29}]
via_area 1 [expr {$kx0 + 0.1}] [expr {$ky0 - $stack_size + 0.15}] [expr {$kx0 + 0.1 + $stack_size}] [expr {$ky0 + 0.15}]
rect m2 $x1 $s0 [expr {$kx0 + 0.05 + $stack_size + 0.1}] $s1
rect m2 [expr {$kx0 + 0.05}] [expr {$ky0 - $stack_size + 0.1}] [expr {$kx0 + 0.15 + $stack_size}] $s1

# keeper gate up to the vdd rail
rect m1 $gx0 [expr {$gy1 - 0.1}] $gx1 [expr {$vdd_y + 0.1}]

# ---------------------------------------------------------------------------
# Ports, in the order of the schematic
# ---------------------------------------------------------------------------
proc edge_label {net} {
    global pins edges left right
    lassign [dict get $pins $net] x0 x1 y0 y1
    if {[dict get $edges $net] eq "right"} {
        label_net $net metal3 [expr {$right - 0.6}] $y0 $right $y1 1
    } else {
        label_net $net metal3 $left $y0 [expr {$left + 0.6}] $y1 1
    }
}

edge_label in
edge_label lo_a
label_net lo_p metal4 [expr {$right - 0.6}] $lo_p_y0 $right $lo_p_y1 1
lassign $refresh_strap sx0 sx1
label_net rfsh metal1 $sx0 [expr {-$strap_width / 2}] $sx1 [expr {$strap_width / 2}] 1
label_net vref metal2 [expr {$kx0 + 0.05}] [expr {$s0 - 1.0}] [expr {$kx0 + 0.15 + $stack_size}] $s0 1
edge_label prev
edge_label off
label_net vdd metal1 $left $vdd_y [expr {$left + 1.0}] [expr {$vdd_y + $rail_height}] 1
label_net vss metal1 $left [expr {$vss_y - $rail_height}] [expr {$left + 1.0}] $vss_y 1

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
write_cell lo_buffer $build
quit -noprompt
