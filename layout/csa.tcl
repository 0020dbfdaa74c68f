# Charge preamplifier core layout

# Unit sizes and counts
set reset_width 1.0
set reset_length 4.0
set stack_depth 2
set pz_count 50
set c1_count 50
set reset_columns 3
set mim_side 3.4
set mim_columns 5
set injection_side 1.1

# Core device sizes (total width, length, fingers)
set input_size {45 0.5 8}
set follower_size {24 0.5 8}
set load_cascode_size {4 1 2}
set pedestal_size {0.42 8 1}
set pedestal_count 3
set compensation_side 9.85
set kick_cap_side 4.9

# Array pitches and wiring widths
set mim_pitch_x 6.46
set mim_pitch_y 5.0
set line_width 0.26
set bus_width 0.8

# Left block spacing
set block_left 1.2
set ring_gap 0.5
set nmos_pmos_gap 0.8
set well_margin 0.3
set well_spacing 1.27
set plate_bottom 1.575
set plate_spacing 1.3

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

proc strip_shift {device index} {
    return [expr {($index - [dict get $device nf] / 2.0) * ([dict get $device l] + 0.29)}]
}

proc strip_x {name index} {
    set device $::devices($name)
    return [expr {[dict get $device x] + [strip_shift $device $index]}]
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

# Draw a device given its total width
proc make_sized {cell kind size {options {}}} {
    lassign $size width length fingers
    set finger [expr {$width / double($fingers)}]
    if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        error "$cell: finger width $finger is off the 5 nm grid"
    }
    make_device $cell $kind [on_grid $finger] $length $fingers $options
}

# Ring height of a drawn device cell
proc ring_height {cell} {
    lassign [dict get $::geometry($cell) ring] left bottom right top
    return [expr {$top - $bottom}]
}

# Place a device by the left edge of its ring, at a given centre height
proc place_beside {name cell left y} {
    lassign [dict get $::geometry($cell) ring] ring_left
    place_device $name $cell [expr {$left - $ring_left}] $y
}

# Place a device by the lower left corner of its ring
proc place_corner {name cell left bottom} {
    lassign [dict get $::geometry($cell) ring] ring_left ring_bottom
    place_device $name $cell [expr {$left - $ring_left}] [expr {$bottom - $ring_bottom}]
}

proc device_y {name} {
    return [dict get $::devices($name) y]
}

if {[catch {

# Check the array shapes
set reset_count [expr {$pz_count + 1}]
if {$reset_count % $reset_columns != 0 || ($reset_count / $reset_columns) % 2 == 0 || $reset_columns % 2 == 0} {
    error "$reset_count reset units do not fill $reset_columns columns with an odd row count"
}
set reset_rows [expr {$reset_count / $reset_columns + 2}]
if {$c1_count % $mim_columns != 0 || ($c1_count / $mim_columns) % 2 != 0 || $mim_columns % 2 == 0 || $mim_columns < 3} {
    error "$c1_count units do not fill $mim_columns columns around a centre row"
}
set mim_rows [expr {$c1_count / $mim_columns + 1}]

# Draw the unit cells
make_device reset_unit nfet_01v8 $reset_width $reset_length $stack_depth
make_device reset_dummy nfet_01v8 $reset_width $reset_length $stack_depth {viagt 100}
make_mim mim_unit $mim_side

# The generator's check procedure raises a side below 2 um to 2 um. The draw
# procedure alone is called here, so the injection capacitor keeps its 1.1 um,
# which DRC allows down to 1.0 um.
make_mim mim_injection $injection_side
make_mim mim_cc $compensation_side
make_mim mim_kick $kick_cap_side

# Draw the core devices
make_sized m1 pfet_01v8_lvt $input_size {viagl 100 viagr 100}
make_sized mped pfet_01v8 $pedestal_size {viagl 100}
make_sized msf nfet_01v8_lvt $follower_size
make_sized mcp pfet_01v8 $load_cascode_size
make_device msink nfet_01v8 1 8 1 {viagl 100}
make_device mcn nfet_01v8 2 1 1
make_device msfb nfet_01v8 2 4 1 {viagl 100}
make_device mkp1 nfet_01v8 0.42 18 1
make_device mkp2 nfet_01v8 0.42 18 1 {viagr 100}
make_device msrc pfet_01v8 2 4 1 {viagl 100}
make_device mkd pfet_01v8_lvt 0.42 1 1
make_device mkick pfet_01v8 0.42 1 1
make_device mklim pfet_01v8 0.42 18 1 {viagl 100}
make_device mkdl pfet_01v8 0.42 18 1

load csa -silent

# Place the compensation and kick capacitors
# Both bottom plates are vss. The generator puts the plate centre 0.73 um
# left of the cell origin and the bottom-plate contact on the right.
set cc_half [expr {$compensation_side / 2.0}]
set cc_x [expr {0.645 + 0.2 + $cc_half}]
set cc_y [expr {$plate_bottom + 0.2 + $cc_half}]
place mim_cc [expr {$cc_x + 0.73}] $cc_y
set cc_plate_top [expr {$cc_y + $cc_half + 0.2}]
set cc_right [expr {$cc_x + $cc_half + 1.66}]

set kick_half [expr {$kick_cap_side / 2.0}]
set lower_left [expr {$cc_right + $plate_spacing}]
set ckd_x [expr {$lower_left + 0.2 + $kick_half}]
set ckd_y [expr {$plate_bottom + 0.2 + $kick_half}]
place mim_kick [expr {$ckd_x + 0.73}] $ckd_y
set ckd_plate_top [expr {$ckd_y + $kick_half + 0.2}]

# Place the NMOS rows
place_corner msfb msfb $lower_left [expr {$ckd_plate_top + $ring_gap}]
place_corner mkp2 mkp2 $block_left [expr {[ring_side msfb top] + $ring_gap}]
place_corner mkp1 mkp1 $block_left [expr {[ring_side mkp2 top] + $ring_gap}]

set core_height [expr {max([ring_height msink], [ring_height mcn], [ring_height msf])}]
set core_y [expr {[ring_side mkp1 top] + $ring_gap + $core_height / 2.0}]
place_beside msink msink $block_left $core_y
place_beside mcn mcn [expr {[ring_side msink right] + $ring_gap}] $core_y
place_beside msf msf [expr {[ring_side mcn right] + $ring_gap}] $core_y

# Place the vdd well
# The first h strip of the load cascode sits over the NMOS cascode drain,
# so h runs straight up.
set load_height [expr {max([ring_height msrc], [ring_height mkd], [ring_height mcp])}]
set load_y [expr {$core_y + $core_height / 2.0 + $nmos_pmos_gap + $load_height / 2.0}]
set h_x [strip_x mcn 1]
set fold_x [expr {([strip_x msink 1] + [strip_x mcn 0]) / 2.0}]
place_beside msrc msrc $block_left $load_y
place_beside mkd mkd [expr {[ring_side msrc right] + $ring_gap}] $load_y
place_device mcp mcp [expr {$h_x - [strip_shift $geometry(mcp) 1]}] $load_y
if {[ring_side mcp left] < [ring_side mkd right] + $ring_gap} {
    error "the load cascode overlaps the kick detector"
}
place_corner mkdl mkdl $block_left [expr {$load_y + $load_height / 2.0 + $ring_gap}]
set vdd_well_top [expr {[ring_side mkdl top] + $well_margin}]

# Find the lowest centre line that clears the vdd well
# The M1 gate is taken from its bottom pads, level with the in stack
# beside the reset array, so the vdd_in well hangs from the array centre.
set in_level_offset 0.6
set m1_pad_offset [expr {[dict get $geometry(m1) w] / 2.0 + [dict get $geometry(m1) gate_gap]}]
lassign [dict get $geometry(m1) ring] - m1_ring_bottom
set lowest_mid [expr {$vdd_well_top + $well_spacing + $well_margin - $in_level_offset - $m1_pad_offset - $m1_ring_bottom}]

# Set the array floorplan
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
set mid [expr {max($fb_bus_low + $bus_width / 2.0 + $plate_clearance + $array_half, $lowest_mid)}]
set fb_bus_high [expr {$mid + $array_half + $plate_clearance + $bus_width / 2.0}]
set pz_bus_high [expr {$fb_bus_high + $bus_pitch}]
set in_level [expr {$mid + $in_level_offset}]

# Place the input devices
set m1_y [expr {$in_level + $m1_pad_offset}]
set input_bottom [expr {$m1_y + $m1_ring_bottom}]
set pedestal_pitch [expr {[ring_height mped] + $ring_gap}]
for {set index 1} {$index <= $pedestal_count} {incr index} {
    place_corner mped$index mped $block_left [expr {$input_bottom + ($index - 1) * $pedestal_pitch}]
}
set input_left [expr {[ring_side mped1 right] + $ring_gap}]
place_beside m1 m1 $input_left $m1_y

# Lift the kick device so that its gate pads clear the in line
place_corner mkick mkick [expr {[ring_side m1 right] + $ring_gap}] [expr {$input_bottom + 0.6}]
set input_top [expr {max([ring_side m1 top], [ring_side mped$pedestal_count top], [ring_side mkick top])}]
place_corner mklim mklim $block_left [expr {$input_top + $ring_gap}]
set vdd_in_top [expr {[ring_side mklim top] + 0.6}]

# Paint the two n-wells
set pmos_right [expr {max([ring_side mcp right], [ring_side mkdl right])}]
rect nwell [expr {$block_left - $well_margin}] [expr {$load_y - $load_height / 2.0 - $well_margin}] [expr {$pmos_right + $well_margin}] $vdd_well_top
set input_right [expr {max([ring_side mkick right], [ring_side mklim right])}]
rect nwell [expr {$block_left - $well_margin}] [expr {$input_bottom - $well_margin}] [expr {$input_right + $well_margin}] [expr {[ring_side mklim top] + $well_margin}]
set vdd_line [expr {$vdd_well_top + 0.5}]

# Set the right-hand columns
set block_right [expr {max($input_right, [ring_side msf right], [ring_side mkp1 right], [ring_side msfb right])}]
set kick_x [expr {$block_right + 0.55}]
set supply_x [expr {$kick_x + 0.9}]
set in_jog [expr {$supply_x + 0.85}]
set reset_left [expr {$in_jog + 1.5}]

set reset_bottom [expr {$mid - $reset_rows * $unit_pitch_y / 2.0}]
set reset_right [expr {$reset_left + $reset_columns * $unit_pitch_x}]
set mim_left [expr {$reset_right + 2.6}]
set mim_right [expr {$mim_left + ($mim_columns - 1) * $mim_pitch_x + 2 * 2.63}]
set left_strap [expr {$reset_right + 0.8}]
set right_strap [expr {$mim_right + 1.6}]
set test_pad_x [expr {$right_strap + 1.3}]
set cell_right [expr {$test_pad_x + 0.6}]
set reset_centre_row [expr {($reset_rows - 1) / 2}]
set reset_centre_column [expr {($reset_columns - 1) / 2}]
set mim_centre_row [expr {($mim_rows - 1) / 2}]
set mim_centre_column [expr {($mim_columns - 1) / 2}]
set injection_column [expr {$mim_centre_column + 1}]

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
# The centre row holds Cf, the injection capacitor on its right and dummies
# tied to vss, which lie under in and test_in as they leave on metal5.
for {set row 0} {$row < $mim_rows} {incr row} {
    for {set column 0} {$column < $mim_columns} {incr column} {
        if {$row == $mim_centre_row && $column == $injection_column} {
            place mim_injection [site_x $column] [site_y $row]
        } else {
            place mim_unit [site_x $column] [site_y $row]
        }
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
    if {$column == $mim_centre_column || $column == $injection_column} { continue }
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

# Route in across the reset array on metal4, then over the dummies on metal5
# to Cf and the injection capacitor
set in_rise [expr {($reset_right + $mim_left) / 2.0 + 0.5}]
stack $in_jog $in_level 2 4
vwire m4 $in_jog $in_level $in_track 0.6
hwire m4 $in_track $in_jog $in_rise 0.3
via 4 $in_rise $in_track
vwire m5 $in_rise $in_track $mid 1.6
set cf_x [expr {[site_x $mim_centre_column] - 0.73}]
set injection_x [expr {[site_x $injection_column] - 0.73}]
via 4 $cf_x $mid

# Reach the injection top plate beside it
# A via4 over the small plate would cover its whole top contact, and the
# flattened GDS then reads back with the plate open, so the via stands off
# the plate and a metal4 tab joins them.
set in_tap [expr {$injection_x - 1.75}]
via 4 $in_tap $mid
hwire m5 $mid $in_rise $in_tap 1.6
hwire m4 $mid $in_tap $injection_x 0.6

# Take test_in from the injection bottom plate over the last dummy
set injection_strip [expr {$injection_x + $injection_side / 2.0 + 1.4}]
set test_rise [expr {$injection_strip + 1.2}]
if {$test_rise - $in_tap < 3.2} {
    error "the metal5 pads of in and test_in are too close"
}
hwire m4 $mid $injection_strip $test_rise 0.5
via 4 $test_rise $mid
hwire m5 $mid $test_rise $test_pad_x 1.6
via 4 $test_pad_x $mid
via 3 $test_pad_x $mid

# Draw the supply spines and rails
set left_spine 0.6
hwire m2 $vss_rail_y 0.3 $cell_right 0.8
vwire m3 $left_spine $vss_rail_y $core_y 0.6
vwire m3 $supply_x $vss_rail_y [device_y mkp2] 0.5
via 2 $left_spine $vss_rail_y
via 2 $supply_x $vss_rail_y
vwire m3 $left_spine $load_y $vdd_line 0.6
vwire m3 $supply_x [expr {$core_y + 0.9}] $vdd_line 0.5
hwire m2 $vdd_line $left_spine $supply_x 0.6
via 2 $left_spine $vdd_line
via 2 $supply_x $vdd_line
vwire m3 $left_spine [device_y mped1] $vdd_in_top 0.6
vwire m3 $supply_x [expr {$m1_y - 0.8}] $vdd_in_top 0.5
hwire m2 $vdd_in_top $left_spine $supply_x 0.6
via 2 $left_spine $vdd_in_top
via 2 $supply_x $vdd_in_top

# Tie the capacitor bottom plates to the rail
rect m3 2.0 0.2 4.0 [expr {$plate_bottom + 0.2}]
via 2 2.5 $vss_rail_y
via 2 3.5 $vss_rail_y
rect m3 [expr {$ckd_x - 0.5}] 0.2 [expr {$ckd_x + 0.5}] [expr {$plate_bottom + 0.2}]
via 2 $ckd_x $vss_rail_y

# Wire M1: gate below, fold on the odd strips, vdd_in on the even ones
set input_fingers [dict get $geometry(m1) nf]
gate_bar m1 bottom
for {set index 1} {$index < $input_fingers} {incr index 2} {
    strip_via m1 $index 1.835
}
hwire m2 [expr {$m1_y + 1.835}] $fold_x [strip_x m1 [expr {$input_fingers - 1}]] 0.36
via 2 $fold_x [expr {$m1_y + 1.835}]
for {set index 0} {$index <= $input_fingers} {incr index 2} {
    strip_via m1 $index -0.8
}
hwire m2 [expr {$m1_y - 0.8}] [strip_x m1 0] $supply_x 0.36
via 2 $supply_x [expr {$m1_y - 0.8}]
ring_jog m1 0 left
ring_jog m1 $input_fingers right

# Join in from M1, the pedestal and the kick
set pedestal_drain [strip_x mped1 1]
for {set index 1} {$index <= $pedestal_count} {incr index} {
    strip_via mped$index 1
}
vwire m2 $pedestal_drain $in_level [device_y mped$pedestal_count]
hwire m2 $in_level $pedestal_drain $in_jog
via 1 [gate_x m1 0] $in_level
via 1 [gate_x m1 [expr {$input_fingers - 1}]] $in_level
strip_via mkick 0
vwire m2 [strip_x mkick 0] $in_level [device_y mkick]

# Wire the pedestal sources and gates
set vped_x [dict get $devices(mped1) x]
for {set index 1} {$index <= $pedestal_count} {incr index} {
    ring_jog mped$index 0 left
    strip_via mped$index 0
    hwire m2 [device_y mped$index] $left_spine [strip_x mped$index 0]
    via 2 $left_spine [device_y mped$index]
    via 1 $vped_x [pad_y mped$index top]
}
vwire m2 $vped_x [pad_y mped1 top] [pad_y mped$pedestal_count top]

# Wire the kick device and its limit
via 1 [dict get $devices(mkick) x] [pad_y mkick top]
hwire m2 [pad_y mkick top] [dict get $devices(mkick) x] $kick_x
via 2 $kick_x [pad_y mkick top]
set kick_src_x [strip_x mkick 1]
strip_via mkick 1
via 2 $kick_src_x [device_y mkick]
vwire m3 $kick_src_x [device_y mkick] [device_y mklim] 0.3
via 2 $kick_src_x [device_y mklim]
hwire m2 [device_y mklim] [strip_x mklim 1] $kick_src_x
strip_via mklim 1
ring_jog mklim 0 left
strip_via mklim 0
hwire m2 [device_y mklim] $left_spine [strip_x mklim 0]
via 2 $left_spine [device_y mklim]

# Wire vbp to the load source, kick delay and limit
set vbp_x [dict get $devices(msrc) x]
foreach {name side} {msrc top mkdl bottom mklim bottom} {
    via 1 $vbp_x [pad_y $name $side]
    via 2 $vbp_x [pad_y $name $side]
}
vwire m3 $vbp_x [pad_y msrc top] [pad_y mklim bottom] 0.3

# Wire the load source, the PMOS cascode and the kick detector
ring_jog msrc 0 left
strip_via msrc 0
strip_via mkd 0
hwire m2 $load_y $left_spine [strip_x mkd 0]
via 2 $left_spine $load_y
set load_fingers [dict get $geometry(mcp) nf]
strip_via msrc 1 0.6
for {set index 0} {$index <= $load_fingers} {incr index} {
    strip_via mcp $index [expr {$index % 2 ? -0.6 : 0.6}]
}
hwire m2 [expr {$load_y + 0.6}] [strip_x msrc 1] [strip_x mcp $load_fingers]
hwire m2 [expr {$load_y - 0.6}] $h_x [strip_x mcp [expr {$load_fingers - 1}]]
stack $h_x [expr {$load_y - 0.6}] 1 3
gate_bar mcp bottom
via 1 [gate_x mcp 0] [pad_y mcp bottom]
via 1 [dict get $devices(mkd) x] [pad_y mkd bottom]
hwire m2 [pad_y mkd bottom] [dict get $devices(mkd) x] $fold_x
via 2 $fold_x [pad_y mkd bottom]

# Wire the kick delay
set detect_x [strip_x mkd 1]
stack $detect_x $load_y 1 3
vwire m3 $detect_x $load_y [device_y mkdl] 0.3
via 2 $detect_x [device_y mkdl]
hwire m2 [device_y mkdl] [strip_x mkdl 0] $detect_x
strip_via mkdl 0
strip_via mkdl 1
hwire m2 [device_y mkdl] [strip_x mkdl 1] $kick_x
via 2 $kick_x [device_y mkdl]

# Wire the sink and the NMOS cascode
ring_jog msink 0 left
strip_via msink 0
hwire m2 $core_y $left_spine [strip_x msink 0]
via 2 $left_spine $core_y
strip_via msink 1
strip_via mcn 0
hwire m2 $core_y [strip_x msink 1] [strip_x mcn 0]
via 2 $fold_x $core_y
vwire m3 $fold_x $core_y [expr {$m1_y + 1.835}] 0.3
stack $h_x [expr {$core_y + 0.6}] 1 3
via 1 [dict get $devices(msink) x] [pad_y msink bottom]
via 1 [dict get $devices(mcn) x] [pad_y mcn bottom]

# Wire the follower
set follower_fingers [dict get $geometry(msf) nf]
gate_bar msf top
via 1 [gate_x msf 0] [pad_y msf top]
hwire m2 [pad_y msf top] $h_x [gate_x msf 0]
via 2 $h_x [pad_y msf top]
for {set index 1} {$index < $follower_fingers} {incr index 2} {
    strip_via msf $index 0.9
}
hwire m2 [expr {$core_y + 0.9}] [strip_x msf 1] $supply_x 0.36
via 2 $supply_x [expr {$core_y + 0.9}]
for {set index 0} {$index <= $follower_fingers} {incr index 2} {
    strip_via msf $index -0.9
}
hwire m2 [expr {$core_y - 0.9}] [strip_x msf 0] [strip_x msf $follower_fingers] 0.36

# Wire the follower bias
set amp_out_x [strip_x msfb 1]
stack $amp_out_x [device_y msfb] 1 3
vwire m3 $amp_out_x [device_y msfb] [expr {$core_y - 0.9}] 0.3
via 2 $amp_out_x [expr {$core_y - 0.9}]
ring_jog msfb 0 left
stack [strip_x msfb 0] [device_y msfb] 1 3
rect m3 [expr {$cc_right - 0.3}] [expr {[device_y msfb] - 0.3}] [strip_x msfb 0] [expr {[device_y msfb] + 0.3}]
set vsf_x [dict get $devices(msfb) x]
foreach {name side} {msfb top mkp2 top mkp1 bottom} {
    via 1 $vsf_x [pad_y $name $side]
    via 2 $vsf_x [pad_y $name $side]
}
vwire m3 $vsf_x [pad_y msfb top] [pad_y mkp1 bottom] 0.3

# Wire the kick pull-down pair
strip_via mkp1 0
strip_via mkp2 0
vwire m2 [strip_x mkp1 0] [device_y mkp2] [device_y mkp1]
strip_via mkp1 1
hwire m2 [device_y mkp1] [strip_x mkp1 1] $kick_x
via 2 $kick_x [device_y mkp1]
ring_jog mkp2 1 right
strip_via mkp2 1
hwire m2 [device_y mkp2] [strip_x mkp2 1] $supply_x
via 2 $supply_x [device_y mkp2]

# Wire the compensation and kick capacitors
# Metal3 keeps 1.2 um from the bottom plates, so both top plates leave on
# metal4 first.
set h_exit [expr {$cc_plate_top + 1.5}]
set h_start [expr {min($h_x - 2.0, $cc_x + $cc_half - 1.0)}]
rect m4 [expr {$h_start - 0.4}] [expr {$cc_plate_top - 1.0}] [expr {$h_start + 0.4}] [expr {$h_exit + 0.3}]
via 3 $h_start $h_exit
hwire m3 $h_exit $h_start $h_x 0.34
vwire m3 $h_x $h_exit [expr {$load_y - 0.6}] 0.3
set kick_exit [expr {$ckd_plate_top + 0.45}]
rect m4 [expr {$ckd_x - 0.4}] [expr {$ckd_plate_top - 1.0}] [expr {$ckd_x + 0.4}] $kick_exit
hwire m4 $kick_exit $ckd_x $kick_x 0.3
via 3 $kick_x $kick_exit
vwire m3 $kick_x $kick_exit [pad_y mkick top] 0.38

# Label the ports in the schematic's order
port_label in m2 [expr {[gate_x m1 0] + 1.0}] $in_level 1
port_label amp_out m2 [expr {([strip_x msf 0] + [strip_x msf 1]) / 2.0}] [expr {$core_y - 0.9}] 2
port_label fb m3 [expr {$bus_left + 0.5}] $fb_bus_high 3
port_label pz m3 [expr {$bus_left + 0.5}] $pz_bus_high 4
port_label test_in m3 $test_pad_x $mid 5
port_label vdd_in m2 [expr {$vbp_x + 3.0}] $vdd_in_top 6
port_label vdd m2 [expr {$vbp_x + 3.0}] $vdd_line 7
port_label vss m2 10.0 $vss_rail_y 8
port_label vbp m3 $vbp_x [expr {($load_y + [device_y mkdl]) / 2.0}] 9
port_label vcp m2 [gate_x mcp 0] [pad_y mcp bottom] 10
port_label vcn m2 [dict get $devices(mcn) x] [pad_y mcn bottom] 11
port_label vbn m2 [dict get $devices(msink) x] [pad_y msink bottom] 12
port_label vsf m3 $vsf_x [expr {([pad_y msfb top] + [pad_y mkp2 top]) / 2.0}] 13
port_label vfb m2 $vfb_spine $mid 14
port_label vped m2 $vped_x [expr {([pad_y mped1 top] + [pad_y mped2 top]) / 2.0}] 15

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
