# Common-gate input stage

set block cg_stage

# Set device sizes
set m1_w 2.0
set m1_l 0.15
set m1_nf 94
set rg_l 20.0
set cg_size 30.0
set cg_units 3
set cs_size 30.0
set cs_units 4
set cd_size 8.25
set cd_units 1
# At l = 0.5 um the 5p73 generator draws a 0.34 um body, which Magic flags
# as P+ poly.1a. Every l from 0.51 um up is clean.
set rs_l 0.51
set rs_units 3

# Set floorplan rules
set margin 1.5
set rail_w 4.0
set unit_gap 1.5
set gap_a 5.0
set gap_b 5.5
set bar_w 3.0
set stub_max 8.0
set riser_w 6.0
set plate_ext 3.4

# Load the drawing procedures
source layout/stage_units.tcl
# Generate the units
mim_unit ${block}_cg $cg_size
mim_unit ${block}_cs $cs_size
mim_unit ${block}_cd $cd_size
res_unit ${block}_rg sky130_fd_pr__res_high_po_0p69 $rg_l
res_unit ${block}_rs sky130_fd_pr__res_high_po_5p73 $rs_l
mos_unit ${block}_m1 sky130_fd_pr__nfet_01v8 [list w $m1_w l $m1_l nf $m1_nf] ndc psc
puts "Units generated"

load $block -silent

# Place a row of MIM units with their tops at y_top, and return the placed shapes
proc mim_row {name count x y_top} {
    global unit_gap
    set placed {}
    for {set k 0} {$k < $count} {incr k} {
        lappend placed [place $name $x [expr {$y_top - [unit_h $name]}]]
        set x [expr {$x + [unit_w $name] + $unit_gap}]
    }
    return $placed
}

# Connect placed top plates to a metal4 bar above them, and return the span of the stubs
proc plate_stubs {placed bar_y2} {
    global stub_max
    set stub_xs {}
    foreach entry $placed {
        set plate [dict get $entry plate]
        set half [expr {min($stub_max, [width $plate]) / 2.0}]
        set cx [center_x $plate]
        rect m4 [expr {$cx - $half}] [expr {[lindex $plate 3] - 1.0}] [expr {$cx + $half}] $bar_y2
        lappend stub_xs [expr {$cx - $half}] [expr {$cx + $half}]
    }
    return [list [tcl::mathfunc::min {*}$stub_xs] [tcl::mathfunc::max {*}$stub_xs]]
}

# Place the supply filter capacitors in the lower row
set row1_y1 [expr {$rail_w + 1.0}]
set row1_y2 [expr {$row1_y1 + [unit_h ${block}_cs]}]
set cs_placed [mim_row ${block}_cs $cs_units $margin $row1_y2]
set row1_x2 [expr {$margin + $cs_units * [unit_w ${block}_cs] + ($cs_units - 1) * $unit_gap}]

# Place the drain capacitor and the gate bypass capacitors in the upper row
set row2_y1 [expr {$row1_y2 + $gap_a}]
set row2_y2 [expr {$row2_y1 + [unit_h ${block}_cg]}]
set cd_placed [mim_row ${block}_cd $cd_units $margin $row2_y2]
set cg_x1 [expr {$margin + $cd_units * ([unit_w ${block}_cd] + $unit_gap)}]
set cg_placed [mim_row ${block}_cg $cg_units $cg_x1 $row2_y2]
set row2_x2 [expr {$cg_x1 + $cg_units * [unit_w ${block}_cg] + ($cg_units - 1) * $unit_gap}]

# Place the gate resistor beside the upper row
set rg_x1 [expr {$row2_x2 + $unit_gap}]
set rg_placed [place ${block}_rg $rg_x1 [expr {$row2_y2 - 1.0 - [unit_h ${block}_rg]}]]
set rg_cx [center_x [dict get $rg_placed bbox]]

# Reserve the supply riser at the right
set supply_x1 [expr {max($rg_x1 + [unit_w ${block}_rg] + 2.0, $row1_x2 - $riser_w)}]
set supply_x2 [expr {$supply_x1 + $riser_w}]
set block_w [expr {max($row1_x2, $supply_x2) + $margin}]

# Place the input device above the upper row
set m1_y [grid [expr {$row2_y2 + $gap_b + $plate_ext}]]
set m1_cx [place_mos ${block}_m1 [expr {$margin + 3.0 + 0.085}] $m1_y]

# Place the supply resistors above the supply riser
set rs_w [unit_w ${block}_rs]
set rs_h [unit_h ${block}_rs]
set rs_y1 [expr {$m1_y - $rs_h / 2.0}]
set x [expr {$supply_x2 - $rs_units * $rs_w - ($rs_units - 1) * $unit_gap}]
set rs_placed {}
for {set k 0} {$k < $rs_units} {incr k} {
    lappend rs_placed [place ${block}_rs $x $rs_y1]
    set x [expr {$x + $rs_w + $unit_gap}]
}
set top_y [expr {max($m1_y + $plate_ext, $rs_y1 + $rs_h) + 1.5}]
set block_h [expr {$top_y + $rail_w}]
puts "Devices placed"

# Strap the input device with rfin above and cg_d below
set m1_straps [mos_straps ${block}_m1 $m1_cx $m1_y 1 r $plate_ext $plate_ext]
dict with m1_straps {}

# Lift the source plate to metal4
set plate_y2 [expr {$m1_y + $plate_ext}]
via via3 $x0 [expr {$m1_y + 0.45}] $xn [expr {$plate_y2 - 0.2}]
rect m4 [expr {$x0 - 0.2}] [expr {$m1_y + 0.35}] [expr {$xn + 0.2}] $plate_y2

# Lift the drain plate to the drain capacitor and riser
set plate_y1 [expr {$m1_y - $plate_ext}]
set drain_x1 [expr {$ring_r + 2.6}]
set drain_x2 [expr {$drain_x1 + $riser_w}]
via via3 $x0 [expr {$plate_y1 + 0.2}] $xn [expr {$m1_y - 0.45}]
set cd_plate [dict get [lindex $cd_placed 0] plate]
set cd_half [expr {min($stub_max, [width $cd_plate]) / 2.0}]
rect m4 [expr {min($x0 - 0.2, [center_x $cd_plate] - $cd_half)}] $plate_y1 $drain_x2 [expr {$m1_y - 0.35}]
foreach entry $cd_placed {
    set plate [dict get $entry plate]
    rect m4 [expr {[center_x $plate] - $cd_half}] [expr {[lindex $plate 3] - 1.0}] \
        [expr {[center_x $plate] + $cd_half}] $plate_y1
}

# Tie the guard ring to the ground sheet
rect m1 [expr {$ring_l - 2.6}] [expr {$m1_y - 0.8}] $ring_l [expr {$m1_y + 0.8}]
stack [expr {$ring_l - 2.3}] [expr {$m1_y - 0.6}] [expr {$ring_l - 0.6}] [expr {$m1_y + 0.6}] 1 3
rect m3 [expr {$ring_l - 2.4}] $row2_y2 [expr {$ring_l - 0.5}] [expr {$m1_y + 0.7}]

# Collect g1 in the upper gap
# The vias stay 1.4 um above the bypass capacitors to keep capm.11 clear.
set g1_bar_y1 [expr {$row2_y2 + 0.6}]
set g1_bar_y2 [expr {$g1_bar_y1 + $bar_w}]
lassign [plate_stubs $cg_placed $g1_bar_y2] g1_x1 g1_x2
rect m2 $join_x1 [expr {$g1_bar_y1 + 0.85}] $join_x2 $join_y1
stack $join_x1 [expr {$g1_bar_y1 + 0.9}] $join_x2 [expr {$g1_bar_y2 - 0.3}] 2 4
lassign [dict get $rg_placed top] pad_x1 pad_y1 pad_x2 pad_y2
rect m1 $pad_x1 $pad_y1 $pad_x2 [expr {$g1_bar_y2 - 0.3}]
stack [expr {$rg_cx - 0.2}] [expr {$g1_bar_y1 + 0.9}] [expr {$rg_cx + 0.2}] [expr {$g1_bar_y2 - 0.3}] 1 4
rect m4 [expr {min($g1_x1, $join_x1 - 0.5)}] $g1_bar_y1 [expr {$rg_cx + 0.6}] $g1_bar_y2

# Route vbn_cg from the gate resistor to the bottom edge
lassign [dict get $rg_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
via via1 [expr {$rg_cx - 0.2}] [expr {$pad_y1 + 0.05}] [expr {$rg_cx + 0.2}] [expr {$pad_y2 - 0.05}]
set bias_x1 [expr {$rg_cx - 0.5}]
set bias_x2 [expr {$rg_cx + 0.5}]
rect m2 $bias_x1 0 $bias_x2 [expr {$pad_y2 - 0.05}]

# Collect cg_supply on a bar in the lower gap
set supply_bar_y1 [expr {$row1_y2 + 0.6}]
set supply_bar_y2 [expr {$supply_bar_y1 + $bar_w}]
lassign [plate_stubs $cs_placed $supply_bar_y2] stub_x1 stub_x2
rect m4 $stub_x1 $supply_bar_y1 $supply_x2 $supply_bar_y2

# Connect the supply resistors to the supply riser and the vdd rail
foreach entry $rs_placed {
    lassign [dict get $entry bottom] pad_x1 pad_y1 pad_x2 pad_y2
    stack [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}] 1 4
    lassign [dict get $entry top] pad_x1 pad_y1 pad_x2 pad_y2
    via via1 [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}]
    rect m2 [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$pad_x2 - 0.05}] $top_y
}
lassign [dict get [lindex $rs_placed 0] bottom] pad_x1 pad_y1 - pad_y2
rect m4 $pad_x1 $pad_y1 $supply_x2 $pad_y2

# Run the risers to the top edge
set rfin_x1 [expr {($x0 + $xn - $riser_w) / 2.0}]
set rfin_x2 [expr {$rfin_x1 + $riser_w}]
rect m4 $rfin_x1 $plate_y2 $rfin_x2 $block_h
rect m4 $drain_x1 $plate_y1 $drain_x2 $block_h
rect m4 $supply_x1 $supply_bar_y1 $supply_x2 $block_h

# Draw the rails and the ground sheet under the capacitors
rect m3 0 0 $block_w $row2_y2
rect m2 0 $top_y $block_w $block_h
puts "Wiring drawn"

# Label the ports
set edge [expr {$block_h - 1.0}]
label_pin rfin m4 $rfin_x1 $edge $rfin_x2 $block_h
label_pin cg_d m4 $drain_x1 $edge $drain_x2 $block_h
label_pin cg_supply m4 $supply_x1 $edge $supply_x2 $block_h
label_pin vbn_cg m2 $bias_x1 0 $bias_x2 1.0
label_pin vdd m2 0 $top_y $block_w $block_h
label_pin vss m3 0 0 $block_w $rail_w

# Check and write
write_block
quit -noprompt
