# Supply decoupling array

# Sizes and counts
set cap_w 30
set cap_l 30
set res_l 0.51
set damped_units 24
set bare_units 6
set columns 5

# Routing dimensions (um)
set strap_w 1.5
set rail_w 4.0
set clear 0.6
set cap_clear 1.2
set row_gap 1.2
set column_gap 0.6

set out_dir build/layout
file mkdir $out_dir
addpath $out_dir
snap internal
cellname rename (UNNAMED) decap

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a contact inside its own metal so the enclosure rules hold
proc contact {cuts x1 y1 x2 y2} {
    set metals {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach cut $cuts {
        foreach metal [dict get $metals $cut] {
            rect $metal $x1 $y1 $x2 $y2
        }
    }
    foreach cut $cuts {
        rect $cut [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc layer_bbox {cell layer} {
    load $cell
    units microns
    select top cell
    box values {*}[box values]
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    units default
    return $bbox
}

# Generate the unit devices
set cap_params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_w l $cap_l]]
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$cap_params]
set res_params [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list l $res_l]]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 {*}$res_params]

# Measure the unit devices
lassign [layer_bbox $cap_cell metal3] cap_x1 cap_y1 cap_x2 cap_y2
lassign [layer_bbox $cap_cell mimcc] plate_x1 plate_y1 plate_x2 plate_y2
lassign [layer_bbox $res_cell locali] guard_x1 guard_y1 guard_x2 guard_y2
lassign [layer_bbox $res_cell ppolyres] body_x1 body_y1 body_x2 body_y2
lassign [layer_bbox $res_cell metal1] pad_x1 pad_y1 pad_x2 pad_y2
set pad_inner [expr {$body_y2 + 0.4}]
set pad_outer [expr {$pad_y2 - 0.35}]
set pad_half [expr {min($pad_x2 - 0.8, 2.0)}]

# Derive the column and row pitch
set res_x [expr {$strap_w + $clear - $guard_x1}]
set vdd_x1 [expr {$res_x + $guard_x2 + $clear}]
set vdd_x2 [expr {$vdd_x1 + $strap_w}]
set cap_x [expr {$vdd_x2 + $cap_clear - $cap_x1}]
set column_pitch [expr {$cap_x + $cap_x2 + $column_gap}]
set row_pitch [expr {$cap_y2 - $cap_y1 + $row_gap}]
set units_total [expr {$damped_units + $bare_units}]
set rows [expr {($units_total + $columns - 1) / $columns}]
set array_y1 [expr {$rail_w + $row_gap}]
set array_y2 [expr {$array_y1 + $rows * $row_pitch - $row_gap}]
set width [expr {$columns * $column_pitch - $column_gap}]
set top_y1 [expr {$array_y2 + $row_gap}]
set top_y2 [expr {$top_y1 + $rail_w}]

load decap

# Place units column by column
for {set unit 0} {$unit < $units_total} {incr unit} {
    set column [expr {$unit / $rows}]
    set row [expr {$unit % $rows}]
    set x0 [expr {$column * $column_pitch}]
    set y [expr {$array_y1 + $row * $row_pitch - $cap_y1}]
    set cx [expr {$x0 + $cap_x}]
    set rx [expr {$x0 + $res_x}]
    set plate_left [expr {$cx + $plate_x1 + 1.0}]
    set number [expr {$unit + 1}]

    getcell $cap_cell child 0 0 parent ${cx}um ${y}um
    identify XC$number

    if {$unit < $damped_units} {
        getcell $res_cell child 0 0 parent ${rx}um ${y}um
        identify XR$number

        # Tie the guard ring to the vss strap
        set gx [expr {$rx + $guard_x1}]
        rect locali [expr {$gx - 0.6}] [expr {$y - 0.5}] [expr {$gx + 0.1}] [expr {$y + 0.5}]
        contact mcon [expr {$gx - 0.6}] [expr {$y - 0.5}] [expr {$gx - 0.05}] [expr {$y + 0.5}]
        rect metal1 $x0 [expr {$y - 0.5}] [expr {$gx - 0.05}] [expr {$y + 0.5}]
        contact via1 $x0 [expr {$y - 0.5}] [expr {$x0 + $strap_w}] [expr {$y + 0.5}]

        # Join the upper head to the vdd strap
        set ya [expr {$y + $pad_inner}]
        set yb [expr {$y + $pad_outer}]
        rect metal1 [expr {$rx + $pad_half}] $ya [expr {$x0 + $vdd_x2}] $yb
        contact via1 [expr {$x0 + $vdd_x1}] $ya [expr {$x0 + $vdd_x2}] $yb

        # Stack the lower head up to the top plate
        set ya [expr {$y - $pad_outer}]
        set yb [expr {$y - $pad_inner}]
        rect metal4 [expr {$rx - $pad_half}] $ya $plate_left $yb
        contact {via1 via2 via3} [expr {$rx - $pad_half}] $ya [expr {$rx + $pad_half}] $yb
    } else {
        # Drop the top plate onto the vdd strap
        rect metal4 [expr {$x0 + $vdd_x1}] [expr {$y - 2.0}] $plate_left [expr {$y + 2.0}]
        contact {via2 via3} [expr {$x0 + $vdd_x1}] [expr {$y - 1.5}] [expr {$x0 + $vdd_x2}] [expr {$y + 1.5}]
    }
}

# Draw straps and bottom plate fill
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $column_pitch}]
    set filled [expr {min($rows, $units_total - $column * $rows)}]
    set strap_top [expr {$array_y1 + $filled * $row_pitch - $row_gap}]
    rect metal2 $x0 0 [expr {$x0 + $strap_w}] $strap_top
    contact via2 $x0 0.5 [expr {$x0 + $strap_w}] [expr {$rail_w - 0.5}]
    rect metal2 [expr {$x0 + $vdd_x1}] $array_y1 [expr {$x0 + $vdd_x2}] $top_y2
    contact via2 [expr {$x0 + $vdd_x1}] [expr {$top_y1 + 0.5}] [expr {$x0 + $vdd_x2}] [expr {$top_y2 - 0.5}]
    set fill_x1 [expr {$x0 + $cap_x + $cap_x1}]
    set fill_x2 [expr {$x0 + $cap_x + $cap_x2}]
    for {set row 0} {$row < $filled} {incr row} {
        set y [expr {$array_y1 + $row * $row_pitch}]
        rect metal3 $fill_x1 [expr {$y - $row_gap}] $fill_x2 $y
    }
}

# Draw rails and label the ports
rect metal3 0 0 $width $rail_w
rect metal3 0 $top_y1 $width $top_y2
box values 0um 0um ${width}um ${rail_w}um
label vss c metal3
port make 2
port use ground
port class inout
box values 0um ${top_y1}um ${width}um ${top_y2}um
label vdd c metal3
port make 1
port use power
port class inout

# Write the views
foreach cell [list $cap_cell $res_cell decap] {
    cellname filepath $cell $out_dir
}
load decap
select top cell
units microns
puts "decap: bbox [box values] um"
units default
drc check
drc catchup
puts "decap: magic drc [drc list count total] errors"
foreach {rule boxes} [drc listall why] {
    puts "decap:   $rule"
}
writeall force
gds write $out_dir/decap.gds
puts "decap: wrote $out_dir/decap.mag and $out_dir/decap.gds"
quit -noprompt
