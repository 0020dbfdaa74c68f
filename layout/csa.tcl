# Charge preamplifier core layout

# Unit sizes and counts
set reset_width 1.0
set reset_length 4.0
set stack_depth 2
set pz_count 56
set c1_count 50
set reset_columns 3
set mim_side 3.4
set mim_columns 5

# Array pitches and wiring widths
set mim_pitch_x 6.46
set mim_pitch_y 5.0
set line_width 0.26
set bus_width 0.8

# Grid and paint helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    set left [on_grid [expr {min($x0, $x1)}]]
    set right [on_grid [expr {max($x0, $x1)}]]
    set bottom [on_grid [expr {min($y0, $y1)}]]
    set top [on_grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.26}} {
    set y [on_grid $y]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    set x [on_grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Place kit vias centred on a point
# The kit's via procedures skip an undersized box with only a message, so
# the centre is put on the grid first and the box is checked.
proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]
    set half [expr {$size / 2.0}]
    set x [on_grid $x]
    set y [on_grid $y]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set units [expr {round($size / 0.005)}]
    if {[box width] < $units || [box height] < $units} {
        error "via$level at $x $y is smaller than $size um"
    }
    sky130::via${level}_draw
    if {$level == 4} {
        rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
}

# Pad metal3 and metal4 in a stack to their minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level == 2 || $level == 3} {
            rect m[expr {$level + 1}] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

# Label a port on a small pad of its metal
proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set_box $x $y $x $y
    label $name c $layer
    port make $index
}

# Draw one generator device in a cell of its own
proc make_device {cell kind width length fingers {options {}}} {
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $fingers
    foreach {key value} $options {
        dict set parameters $key $value
    }
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $parameters
    set scale [cif scale out]
    set ring [lmap value [property FIXED_BBOX] {on_grid [expr {$value * $scale}]}]
    set gate_gap [expr {[string match pfet* $kind] ? 0.32 : 0.275}]
    set ::geometry($cell) [dict create kind $kind w $width l $length nf $fingers ring $ring gate_gap $gate_gap]
}

proc make_mim {cell side} {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $side
    dict set parameters l $side
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Placed device terminals: strip i runs left to right, pads sit above and below
proc place_device {name cell x y} {
    place $cell $x $y
    set ::devices($name) [dict merge $::geometry($cell) [dict create x $x y $y]]
}

proc strip_x {name index} {
    set device $::devices($name)
    set pitch [expr {[dict get $device l] + 0.29}]
    return [expr {[dict get $device x] + ($index - [dict get $device nf] / 2.0) * $pitch}]
}

proc gate_x {name index} {
    return [expr {([strip_x $name $index] + [strip_x $name [expr {$index + 1}]]) / 2.0}]
}

proc pad_y {name side} {
    set device $::devices($name)
    set offset [expr {[dict get $device w] / 2.0 + [dict get $device gate_gap]}]
    return [expr {[dict get $device y] + ($side eq "top" ? $offset : -$offset)}]
}

proc ring_side {name side} {
    set device $::devices($name)
    lassign [dict get $device ring] left bottom right top
    set value [dict get {left 0 bottom 1 right 2 top 3} $side]
    set offset [lindex [list $left $bottom $right $top] $value]
    return [expr {[dict get $device [expr {$value % 2 ? "y" : "x"}]] + $offset}]
}

# Join the gate pads of every finger on one side
proc gate_bar {name side {left_extra 0} {right_extra 0}} {
    set device $::devices($name)
    set half [expr {([dict get $device l] - 0.04) / 2.0}]
    set left [expr {[gate_x $name 0] - $half - $left_extra}]
    set right [expr {[gate_x $name [expr {[dict get $device nf] - 1}]] + $half + $right_extra}]
    hwire m1 [pad_y $name $side] $left $right 0.23
}

# Tie a strip to the metal on its guard ring side
proc ring_jog {name index side} {
    set y [dict get $::devices($name) y]
    hwire m1 $y [strip_x $name $index] [ring_side $name $side] 0.23
}

proc strip_via {name index {dy 0}} {
    via 1 [strip_x $name $index] [expr {[dict get $::devices($name) y] + $dy}]
}

if {[catch {

# Check the array shapes
set reset_count [expr {$pz_count + 1}]
if {$reset_count % $reset_columns != 0 || ($reset_count / $reset_columns) % 2 == 0 || $reset_columns % 2 == 0} {
    error "$reset_count reset units do not fill $reset_columns columns with an odd row count"
}
set reset_rows [expr {$reset_count / $reset_columns + 2}]
if {$c1_count % $mim_columns != 0 || ($c1_count / $mim_columns) % 2 != 0 || $mim_columns % 2 == 0} {
    error "$c1_count units do not fill $mim_columns columns around a centre row"
}
set mim_rows [expr {$c1_count / $mim_columns + 1}]

# Draw the unit cells
make_device reset_unit nfet_01v8 $reset_width $reset_length $stack_depth
make_device reset_dummy nfet_01v8 $reset_width $reset_length $stack_depth {viagt 100}
make_mim mim_unit $mim_side
make_mim mim_cc 9.85
make_mim mim_kick 4.9
make_device m1 pfet_01v8_lvt 5.625 0.5 8 {viagl 100 viagr 100}
make_device msink nfet_01v8 1 8 1 {viagl 100}
make_device mcn nfet_01v8 2 1 1
make_device msf nfet_01v8_lvt 4 0.5 1
make_device msfb nfet_01v8 2 4 1 {viagr 100}
make_device mkp1 nfet_01v8 0.42 18 1
make_device mkp2 nfet_01v8 0.42 18 1 {viagr 100}
make_device msrc pfet_01v8 2 4 1 {viagr 100}
make_device mcp pfet_01v8 2 1 1
make_device mped pfet_01v8 0.42 8 1 {viagl 100}
make_device mkd pfet_01v8_lvt 0.42 1 1
make_device mkick pfet_01v8 0.42 1 1
make_device mklim pfet_01v8 0.42 18 1 {viagl 100}
make_device mkdl pfet_01v8 0.42 18 1

load csa -silent

# Set the floorplan
lassign [dict get $geometry(reset_unit) ring] ring_left ring_bottom ring_right ring_top
set unit_pitch_x [expr {$ring_right - $ring_left}]
set unit_pitch_y [expr {$ring_top - $ring_bottom}]
set strip_offset [expr {$stack_depth / 2.0 * ($reset_length + 0.29)}]
set pad_offset [expr {$reset_width / 2.0 + 0.275}]
set mim_plate_half [expr {$mim_side / 2.0 + 0.2}]
set mim_strip_x [expr {-0.73 + $mim_side / 2.0 + 1.4}]
set mim_strip_half [expr {$mim_side / 2.0 + 0.14}]
set mim_top_left [expr {-0.73 - $mim_side / 2.0 + 0.195}]
set mim_top_right [expr {-0.73 + $mim_side / 2.0 - 0.195}]
set mim_top_half [expr {$mim_side / 2.0 - 0.195}]

set reset_half_height [expr {$reset_rows * $unit_pitch_y / 2.0}]
set mim_half_height [expr {($mim_rows - 1) * $mim_pitch_y / 2.0 + $mim_plate_half}]
set array_half [expr {max($reset_half_height, $mim_half_height)}]
set vss_rail_y 0.6
set bus_pitch 2.3
set pz_bus_low 1.7
set fb_bus_low [expr {$pz_bus_low + $bus_pitch}]
set plate_clearance 1.2
set mid [expr {max($fb_bus_low + $bus_width / 2.0 + $plate_clearance + $array_half, 31.5)}]
set fb_bus_high [expr {$mid + $array_half + $plate_clearance + $bus_width / 2.0}]
set pz_bus_high [expr {$fb_bus_high + $bus_pitch}]

set reset_left 25.0
set reset_bottom [expr {$mid - $reset_rows * $unit_pitch_y / 2.0}]
set reset_right [expr {$reset_left + $reset_columns * $unit_pitch_x}]
set mim_left [expr {$reset_right + 2.6}]
set mim_right [expr {$mim_left + ($mim_columns - 1) * $mim_pitch_x + 2 * 2.63}]
set left_strap [expr {$reset_right + 0.8}]
set right_strap [expr {$mim_right + 1.6}]
set cell_right [expr {$right_strap + 0.6}]
set reset_centre_row [expr {($reset_rows - 1) / 2}]
set reset_centre_column [expr {($reset_columns - 1) / 2}]
set mim_centre_row [expr {($mim_rows - 1) / 2}]
set mim_centre_column [expr {($mim_columns - 1) / 2}]

proc unit_x {column} {
    global reset_left unit_pitch_x
    return [expr {$reset_left + ($column + 0.5) * $unit_pitch_x}]
}
proc unit_y {row} {
    global reset_bottom unit_pitch_y
    return [expr {$reset_bottom + ($row + 0.5) * $unit_pitch_y}]
}
proc site_x {column} {
    global mim_left mim_pitch_x
    return [expr {$mim_left + 2.63 + $column * $mim_pitch_x}]
}
proc site_y {row} {
    global mid mim_pitch_y mim_centre_row
    return [expr {$mid + ($row - $mim_centre_row) * $mim_pitch_y}]
}

# Place the reset array
# Rows 0 and the last are dummies. Mf takes the centre of the array and the
# Mpz units fill every other active place, so both share one centroid.
for {set row 0} {$row < $reset_rows} {incr row} {
    for {set column 0} {$column < $reset_columns} {incr column} {
        set dummy [expr {$row == 0 || $row == $reset_rows - 1}]
        place [expr {$dummy ? "reset_dummy" : "reset_unit"}] [unit_x $column] [unit_y $row]
    }
}

# Wire the reset gates to the vfb spine
set vfb_spine [expr {$reset_left - 0.9}]
for {set row 1} {$row < $reset_rows - 1} {incr row} {
    set y [expr {[unit_y $row] + $pad_offset}]
    hwire m1 $y [expr {$vfb_spine - 0.2}] [expr {[unit_x [expr {$reset_columns - 1}]] + $strip_offset - 0.1}] 0.23
    via 1 $vfb_spine $y
}
vwire m2 $vfb_spine [expr {[unit_y 1] + $pad_offset}] [expr {[unit_y [expr {$reset_rows - 2}]] + $pad_offset}] 0.4

# Short the dummy units to their guard ring
foreach row [list 0 [expr {$reset_rows - 1}]] {
    set y [unit_y $row]
    hwire m1 [expr {$y + $pad_offset}] [expr {[unit_x 0] - $strip_offset - 0.115}] [expr {[unit_x [expr {$reset_columns - 1}]] + $strip_offset + 0.115}] 0.23
    for {set column 0} {$column < $reset_columns} {incr column} {
        for {set index 0} {$index <= $stack_depth} {incr index} {
            set x [expr {[unit_x $column] - $strip_offset + $index * ($reset_length + 0.29)}]
            vwire m1 $x [expr {$y + 0.3}] [expr {$y + $pad_offset}] 0.23
        }
        rect m1 [expr {[unit_x $column] - 0.3}] [expr {$y + $pad_offset}] [expr {[unit_x $column] + 0.3}] [expr {$y + $unit_pitch_y / 2.0}]
    }
    hwire m1 [expr {$y + $unit_pitch_y / 2.0}] $reset_left [expr {$left_strap + 0.3}] 0.23
    via 1 $left_strap [expr {$y + $unit_pitch_y / 2.0}]
}

# Run the pz and fb lines down every column
for {set column 0} {$column < $reset_columns} {incr column} {
    set drain [expr {[unit_x $column] - $strip_offset}]
    set source [expr {[unit_x $column] + $strip_offset}]
    if {$column == $reset_centre_column} {
        # Step the pz line aside over the Mf drain, which is in
        set aside [expr {$drain + 0.9}]
        vwire m2 $drain $pz_bus_low [expr {$mid - 1.0}]
        hwire m2 [expr {$mid - 1.0}] $drain $aside
        vwire m2 $aside [expr {$mid - 1.0}] [expr {$mid + 1.0}]
        hwire m2 [expr {$mid + 1.0}] $drain $aside
        vwire m2 $drain [expr {$mid + 1.0}] $pz_bus_high
    } else {
        vwire m2 $drain $pz_bus_low $pz_bus_high
    }
    vwire m2 $source $fb_bus_low $fb_bus_high
    foreach y [list $pz_bus_low $pz_bus_high] { via 2 $drain $y }
    foreach y [list $fb_bus_low $fb_bus_high] { via 2 $source $y }
    for {set row 1} {$row < $reset_rows - 1} {incr row} {
        via 1 $source [unit_y $row]
        if {$row != $reset_centre_row || $column != $reset_centre_column} {
            via 1 $drain [unit_y $row]
        }
    }
}

# Take the Mf drain out to in between the columns
# in crosses the array on a thin metal4 line over the ring above the Mf row,
# where it meets the pz and fb lines only at right angles.
set mf_drain [expr {[unit_x $reset_centre_column] - $strip_offset}]
set mf_stack [expr {[unit_x $reset_centre_column] - $unit_pitch_x / 2.0}]
set in_track [expr {$mid + $unit_pitch_y / 2.0}]
hwire m1 $mid $mf_stack $mf_drain
via 1 $mf_stack $mid
via 2 $mf_stack $mid
vwire m3 $mf_stack $mid $in_track 0.3
via 3 $mf_stack $in_track

# Place the capacitor array
# The centre row holds Cf between four dummies tied to vss, which lie under
# the in route as it leaves Cf on metal5.
for {set row 0} {$row < $mim_rows} {incr row} {
    for {set column 0} {$column < $mim_columns} {incr column} {
        place mim_unit [site_x $column] [site_y $row]
    }
}

# Join the C1 plates by columns
for {set column 0} {$column < $mim_columns} {incr column} {
    set x [site_x $column]
    set bar [expr {$x - 0.73}]
    set strip [expr {$x + $mim_strip_x}]
    for {set row 0} {$row < $mim_rows - 1} {incr row} {
        set low [expr {[site_y $row] + $mim_top_half}]
        set high [expr {[site_y [expr {$row + 1}]] - $mim_top_half}]
        set upper [expr {$row + 1}]
        if {$row != $mim_centre_row && $upper != $mim_centre_row} {
            vwire m4 $bar $low $high 0.52
        }
        if {($row != $mim_centre_row && $upper != $mim_centre_row) || $column == $mim_centre_column} {
            rect m4 [expr {$strip - 0.24}] [expr {[site_y $row] + $mim_strip_half - 0.1}] [expr {$strip + 0.24}] [expr {[site_y $upper] - $mim_strip_half + 0.1}]
        }
    }
    vwire m4 $bar [expr {[site_y 0] - $mim_top_half}] $pz_bus_low 0.52
    vwire m4 $bar [expr {[site_y [expr {$mim_rows - 1}]] + $mim_top_half}] $pz_bus_high 0.52
    via 3 $bar $pz_bus_low
    via 3 $bar $pz_bus_high
    rect m4 [expr {$strip - 0.24}] [expr {[site_y 0] - $mim_strip_half + 0.1}] [expr {$strip + 0.24}] $fb_bus_low
    rect m4 [expr {$strip - 0.24}] [expr {[site_y [expr {$mim_rows - 1}]] + $mim_strip_half - 0.1}] [expr {$strip + 0.24}] $fb_bus_high
    via 3 $strip $fb_bus_low
    via 3 $strip $fb_bus_high
}

# Tie the centre-row dummies to vss
for {set column 0} {$column < $mim_columns} {incr column} {
    if {$column == $mim_centre_column} { continue }
    set x [site_x $column]
    rect m4 [expr {$x + $mim_top_right - 0.1}] [expr {$mid - 0.5}] [expr {$x + $mim_strip_x}] [expr {$mid + 0.5}]
    if {$column < $mim_centre_column} {
        set reach [expr {$column == 0 ? $left_strap - 0.3 : [site_x [expr {$column - 1}]] + $mim_strip_x}]
        rect m4 $reach [expr {$mid - 0.6}] [expr {$x + $mim_top_left + 0.1}] [expr {$mid + 0.3}]
    } else {
        set reach [expr {$column == $mim_columns - 1 ? $right_strap + 0.3 : [site_x [expr {$column + 1}]] + $mim_top_left + 0.1}]
        rect m4 [expr {$x + $mim_strip_x}] [expr {$mid - 0.6}] $reach [expr {$mid + 0.3}]
    }
}
set strap_tap [expr {$mid - 0.15}]
stack $left_strap $strap_tap 2 4
stack $right_strap $strap_tap 2 4
vwire m2 $left_strap $vss_rail_y [expr {[unit_y [expr {$reset_rows - 1}]] + $unit_pitch_y / 2.0}] 0.6
vwire m2 $right_strap $vss_rail_y $mid 0.6

# Run the pz and fb buses along both edges
set bus_left [expr {$reset_left + 0.3}]
set bus_right [expr {[site_x [expr {$mim_columns - 1}]] + $mim_strip_x + 0.4}]
foreach y [list $pz_bus_low $fb_bus_low $fb_bus_high $pz_bus_high] {
    hwire m3 $y $bus_left $bus_right $bus_width
}

# Place the input stage, folded cascode, follower and kick
# These positions were laid out for mid = 31.5 and move with it.
set shift [expr {$mid - 31.5}]
proc ly {y} { return [expr {$y + $::shift}] }

place_device m1 m1 5.0 [ly 28.365]
place_device mcp mcp 14.5 [ly 26.6]
place_device msrc msrc 18.93 [ly 26.6]
place_device mped mped 6.0 [ly 33.55]
place_device mkd mkd 12.38 [ly 33.55]
place_device mkick mkick 15.31 [ly 33.55]
place_device mklim mklim 11.0 [ly 36.1]
place_device mkdl mkdl 11.0 [ly 38.63]
place_device msink msink 6.0 [ly 21.05]
place_device mcn mcn 12.4 [ly 21.05]
place_device msf msf 15.1 [ly 21.05]
place_device msfb msfb 19.3 [ly 21.05]
place_device mkp1 mkp1 11.0 [ly 16.82]
place_device mkp2 mkp2 11.0 [ly 14.38]
place mim_cc 6.5 [ly 6.7]
place mim_kick 17.0 [ly 9.0]
rect nwell 1.0 [ly 24.45] 21.92 [ly 39.94]

# Draw the supply spines and rails
hwire m2 $vss_rail_y 0.3 $cell_right 0.8
vwire m3 0.6 $vss_rail_y [ly 21.05] 0.6
vwire m3 23.25 $vss_rail_y [ly 21.05] 0.5
via 2 0.6 $vss_rail_y
via 2 23.25 $vss_rail_y
vwire m3 0.6 [ly 26.6] [ly 40.6] 0.6
vwire m3 22.25 [ly 22.4] [ly 40.6] 0.5
hwire m2 [ly 40.6] 0.6 22.25 0.6
via 2 0.6 [ly 40.6]
via 2 22.25 [ly 40.6]

# Wire M1: gate on top, fold on the odd strips, vdd on the even ones
set m1_stack 8.1
hwire m1 [pad_y m1 top] [expr {[gate_x m1 0] - 0.23}] 8.3 0.23
stack $m1_stack [pad_y m1 top] 1 4
foreach index {1 3 5 7} { strip_via m1 $index 1.835 }
hwire m2 [ly 30.2] [strip_x m1 1] 10.9 0.36
via 2 10.9 [ly 30.2]
foreach index {0 2 4 6 8} { strip_via m1 $index -1.765 }
hwire m2 [ly 26.6] 0.6 [strip_x m1 8] 0.36
via 2 0.6 [ly 26.6]
ring_jog m1 0 left
ring_jog m1 8 right

# Join in from the pedestal and kick drains
strip_via mped 1
vwire m2 [strip_x mped 1] [ly 33.55] $mid
strip_via mkick 0
vwire m2 [strip_x mkick 0] [ly 33.55] $mid
hwire m2 $mid $m1_stack [strip_x mkick 0]

# Wire the pedestal source and gate
ring_jog mped 0 left
strip_via mped 0
hwire m2 [ly 33.55] 0.6 [strip_x mped 0]
via 2 0.6 [ly 33.55]
via 1 6.0 [pad_y mped top]

# Wire the kick detector
strip_via mkd 0
vwire m2 [strip_x mkd 0] [ly 33.55] [ly 34.9]
hwire m2 [ly 34.9] [strip_x mkd 0] 22.25
via 2 22.25 [ly 34.9]
via 1 12.38 [pad_y mkd bottom]
hwire m2 [pad_y mkd bottom] 10.9 12.38
via 2 10.9 [pad_y mkd bottom]
vwire m3 10.9 [ly 21.05] [pad_y mkd bottom] 0.38
strip_via mkd 1
via 2 [strip_x mkd 1] [ly 33.55]
vwire m3 [strip_x mkd 1] [ly 33.55] [ly 38.63] 0.38
via 2 [strip_x mkd 1] [ly 38.63]
hwire m2 [ly 38.63] [strip_x mkdl 0] [strip_x mkd 1]
strip_via mkdl 0

# Wire the kick device and its limit
strip_via mkick 1
hwire m2 [ly 33.55] [strip_x mkick 1] 17.5
via 2 17.5 [ly 33.55]
vwire m3 17.5 [ly 33.55] [ly 36.1] 0.38
via 2 17.5 [ly 36.1]
hwire m2 [ly 36.1] 17.5 [strip_x mklim 1]
strip_via mklim 1
via 1 15.31 [pad_y mkick bottom]
hwire m2 [pad_y mkick bottom] 15.31 21.1
via 2 21.1 [pad_y mkick bottom]
ring_jog mklim 0 left
strip_via mklim 0
hwire m2 [ly 36.1] 0.6 [strip_x mklim 0]
via 2 0.6 [ly 36.1]
strip_via mkdl 1
hwire m2 [ly 38.63] [strip_x mkdl 1] 21.1
via 2 21.1 [ly 38.63]

# Wire vbp to the load source, kick delay and limit
via 1 18.93 [pad_y msrc top]
via 2 18.93 [pad_y msrc top]
vwire m3 18.93 [pad_y msrc top] [pad_y mkdl bottom] 0.38
foreach name {mklim mkdl} {
    via 1 11.0 [pad_y $name bottom]
    hwire m2 [pad_y $name bottom] 11.0 18.93
    via 2 18.93 [pad_y $name bottom]
}

# Wire the PMOS cascode and load source
strip_via mcp 0
hwire m2 [ly 26.6] 13.45 [strip_x mcp 0] 0.38
via 2 13.45 [ly 26.6]
strip_via mcp 1
strip_via msrc 0
hwire m2 [ly 26.6] [strip_x mcp 1] [strip_x msrc 0]
ring_jog msrc 1 right
strip_via msrc 1
hwire m2 [ly 26.6] [strip_x msrc 1] 22.25
via 2 22.25 [ly 26.6]
via 1 14.5 [pad_y mcp bottom]

# Wire the sink and the NMOS cascode
ring_jog msink 0 left
strip_via msink 0
hwire m2 [ly 21.05] 0.6 [strip_x msink 0]
via 2 0.6 [ly 21.05]
strip_via msink 1
strip_via mcn 0
hwire m2 [ly 21.05] [strip_x msink 1] [strip_x mcn 0]
via 2 10.9 [ly 21.05]
strip_via mcn 1
hwire m2 [ly 21.05] [strip_x mcn 1] 13.45 0.38
via 2 13.45 [ly 21.05]
vwire m3 13.45 [ly 13.2] [ly 26.6] 0.38
via 1 6.0 [pad_y msink bottom]
via 1 12.4 [pad_y mcn bottom]

# Wire the follower and its bias
via 1 [dict get $devices(msf) x] [pad_y msf top]
hwire m2 [pad_y msf top] 13.45 [dict get $devices(msf) x]
via 2 13.45 [pad_y msf top]
strip_via msf 0 1.35
hwire m2 [ly 22.4] [strip_x msf 0] 22.25
via 2 22.25 [ly 22.4]
strip_via msf 1 -0.75
strip_via msfb 0 -0.75
hwire m2 [ly 20.3] [strip_x msf 1] [strip_x msfb 0]
ring_jog msfb 1 right
strip_via msfb 1
hwire m2 [ly 21.05] [strip_x msfb 1] 23.25
via 2 23.25 [ly 21.05]
set vsf_x [dict get $devices(msfb) x]
via 1 $vsf_x [pad_y msfb bottom]
via 2 $vsf_x [pad_y msfb bottom]
vwire m3 $vsf_x [pad_y mkp2 top] [pad_y msfb bottom] 0.38

# Wire the kick pull-down pair
foreach name {mkp1 mkp2} {
    via 1 11.0 [pad_y $name top]
    hwire m2 [pad_y $name top] 11.0 $vsf_x
    via 2 $vsf_x [pad_y $name top]
    strip_via $name 0
}
vwire m2 [strip_x mkp1 0] [ly 14.38] [ly 16.82]
strip_via mkp1 1
hwire m2 [ly 16.82] [strip_x mkp1 1] 21.1
via 2 21.1 [ly 16.82]
ring_jog mkp2 1 right
strip_via mkp2 1
hwire m2 [ly 14.38] [strip_x mkp2 1] 23.25
via 2 23.25 [ly 14.38]

# Wire the compensation and kick capacitors
rect m4 7.6 [ly 11.0] 8.4 [ly 13.36]
via 3 8.0 [ly 13.2]
hwire m3 [ly 13.2] 8.0 13.45 0.34
rect m4 16.0 [ly 11.0] 17.0 [ly 13.36]
via 3 16.5 [ly 13.2]
hwire m3 [ly 13.2] 16.5 21.1 0.34
vwire m3 21.1 [ly 13.2] [ly 38.63] 0.38
rect m3 2.0 0.2 4.0 [ly 1.8]
via 2 2.5 $vss_rail_y
via 2 3.5 $vss_rail_y
rect m3 15.0 0.2 16.0 [ly 6.5]
via 2 15.5 $vss_rail_y

# Route in from M1 across the reset array on metal4, then over the dummies to Cf on metal5
set in_jog [expr {$reset_left - 0.4}]
set in_rise [expr {($reset_right + $mim_left) / 2.0 + 0.5}]
hwire m4 $mid $m1_stack $in_jog 0.3
vwire m4 $in_jog $mid $in_track 0.3
hwire m4 $in_track $in_jog $in_rise 0.3
via 4 $in_rise $in_track
vwire m5 $in_rise $in_track $mid 1.6
set cf_x [expr {[site_x $mim_centre_column] - 0.73}]
via 4 $cf_x $mid
hwire m5 $mid $in_rise $cf_x 1.6

# Label the ports in the schematic's order
port_label in m2 11.5 $mid 1
port_label amp_out m2 16.3 [ly 20.3] 2
port_label fb m3 [expr {$bus_left + 0.5}] $fb_bus_high 3
port_label pz m3 [expr {$bus_left + 0.5}] $pz_bus_high 4
port_label vdd m2 11.0 [ly 40.6] 5
port_label vss m2 10.0 $vss_rail_y 6
port_label vbp m3 18.93 [ly 31.0] 7
port_label vcp m2 14.5 [pad_y mcp bottom] 8
port_label vcn m2 12.4 [pad_y mcn bottom] 9
port_label vbn m2 6.0 [pad_y msink bottom] 10
port_label vsf m3 $vsf_x [ly 18.0] 11
port_label vfb m2 $vfb_spine $mid 12
port_label vped m2 6.0 [pad_y mped top] 13

# Save the cells and the GDS
select top cell
writeall force
gds write csa

puts [format "floorplan: cell %.1f x %.1f um, reset array %.1f x %.1f um, capacitor array %.1f x %.1f um" $cell_right [expr {$pz_bus_high + 0.4}] [expr {$reset_right - $reset_left}] [expr {$reset_rows * $unit_pitch_y}] [expr {$mim_right - $mim_left}] [expr {2 * $mim_half_height}]]

} message]} {
    puts stderr "layout/csa.tcl failed: $message"
    exit 1
}

quit -noprompt
