# Cascode stage with T-coil load

set block cascode_stage

# Set device sizes
set cc_size 22.0
set cc_units 1
set rbias_l 10.0
set m2_w 2.0
set m2_l 0.15
set m2_nf 31
set m3_w 2.0
set m3_l 0.15
set m3_nf 31
set ccas_size 22.0
set ccas_units 1
set rd_l 0.99
set rd_units 2
set cb_size 4.75
set cb_units 1

# Set floorplan rules
set margin 1.5
set rail_w 4.0
set unit_gap 1.5
set plate_ext 2.8
set ring_gap 2.0
set riser_w 4.0
set stub_max 8.0

# Load the drawing procedures
source layout/stage_units.tcl
# Tie a guard ring side to a rail with metal1 fingers
# The fingers stay under 3 um wide, so the rail's wide-metal spacing does not
# reach the gate bars inside the ring.
proc ring_tab {straps side rail_y} {
    set x1 [dict get $straps tie_x1]
    set x2 [dict get $straps tie_x2]
    for {set x $x1} {$x + 2.0 <= $x2} {set x [expr {$x + 3.0}]} {
        if {$side eq "b"} {
            rect m1 $x $rail_y [expr {$x + 2.0}] [dict get $straps ring_b]
        } else {
            rect m1 $x [dict get $straps ring_t] [expr {$x + 2.0}] $rail_y
        }
    }
}

# Generate the units
mim_unit ${block}_cc $cc_size
mim_unit ${block}_ccas $ccas_size
mim_unit ${block}_cb $cb_size
res_unit ${block}_rbias sky130_fd_pr__res_high_po_0p35 $rbias_l
res_unit ${block}_rd sky130_fd_pr__res_high_po_5p73 $rd_l
mos_unit ${block}_m2 sky130_fd_pr__nfet_01v8 [list w $m2_w l $m2_l nf $m2_nf] ndc psc
mos_unit ${block}_m3 sky130_fd_pr__nfet_01v8 [list w $m3_w l $m3_l nf $m3_nf] ndc psc
puts "Units generated"

load $block -silent

# Work out the device row and the coupling capacitor rows from the bottom up
# The capacitors fill the width left of the cs_d riser, which takes the right
# end of the cascode's plate, and wrap into further rows when they do not fit.
set row_y [grid [expr {$rail_w + $plate_ext + 0.5}]]
set rbias_x2 [expr {$margin + [unit_w ${block}_rbias]}]
set vbn_x1 [expr {$rbias_x2 + 0.6}]
set vbn_x2 [expr {$vbn_x1 + 1.0}]
set m2_ring_l [expr {$rbias_x2 + 3.0}]
set m3_ring_l [expr {$m2_ring_l + [ring_w ${block}_m2] + $ring_gap}]
set m3_ring_r [expr {$m3_ring_l + [ring_w ${block}_m3]}]
set m3_info [dict get $units ${block}_m3]
set cs_d_x2 [expr {$m3_ring_r - [lindex [dict get $m3_info ring] 2] + [lindex [dict get $m3_info columns] 2] + 0.2}]
set cs_d_x1 [expr {$cs_d_x2 - $riser_w}]
set cc_x1 [expr {$vbn_x2 + 1.5}]
set cc_pitch [expr {[unit_w ${block}_cc] + $unit_gap}]
set cc_per_row [expr {max(1, int(($cs_d_x1 - 0.5 - $cc_x1 + $unit_gap) / $cc_pitch))}]
set cc_rows [expr {($cc_units + $cc_per_row - 1) / $cc_per_row}]
set cc_row_gap 3.5
set cc_y1 [expr {$row_y + $plate_ext + 1.5}]
set cc_y2 [expr {$cc_y1 + $cc_rows * [unit_h ${block}_cc] + ($cc_rows - 1) * $cc_row_gap}]
set right_h [expr {$ccas_units * [unit_h ${block}_ccas] + ($ccas_units - 1) * $unit_gap \
    + 2.0 + [unit_h ${block}_cb] + 2.0 + [unit_h ${block}_rd]}]
set top_y [expr {max($rail_w + 1.5 + $right_h + 0.6, $cc_y2 + 1.2 + $plate_ext + 1.0)}]
set block_h [expr {$top_y + $rail_w}]

# Place the bias resistor at the left with its g2 end level with the gain device
set rbias [dict get $units ${block}_rbias]
set rbias_placed [place ${block}_rbias $margin \
    [expr {$row_y - [center_y [dict get $rbias bottom]] + [lindex [dict get $rbias bbox] 1]}]]
set rbias_cx [center_x [dict get $rbias_placed bbox]]

# Place the gain device and the cascode in one row
set m2_cx [place_mos ${block}_m2 $m2_ring_l $row_y]
set m3_cx [place_mos ${block}_m3 $m3_ring_l $row_y]

# Place the coupling capacitors in rows above it
set cc_placed {}
set cc_x2 $cc_x1
for {set k 0} {$k < $cc_units} {incr k} {
    set x [expr {$cc_x1 + ($k % $cc_per_row) * $cc_pitch}]
    set y [expr {$cc_y1 + ($k / $cc_per_row) * ([unit_h ${block}_cc] + $cc_row_gap)}]
    lappend cc_placed [place ${block}_cc $x $y]
    set cc_x2 [expr {max($cc_x2, $x + [unit_w ${block}_cc])}]
}

# Start the right column past the cascode
set right_x [expr {max($m3_ring_r + 3.0, $cc_x2 + 2.0)}]

# Place the cascode bypass capacitors at the bottom of the right column
set ccas_placed {}
set y [expr {$rail_w + 1.5}]
for {set k 0} {$k < $ccas_units} {incr k} {
    lappend ccas_placed [place ${block}_ccas $right_x $y]
    set y [expr {$y + [unit_h ${block}_ccas] + $unit_gap}]
}

# Place R_D under the vdd rail
set rd_y [expr {$top_y - 0.6 - [unit_h ${block}_rd]}]
set rd_placed {}
set x $right_x
for {set k 0} {$k < $rd_units} {incr k} {
    lappend rd_placed [place ${block}_rd $x $rd_y]
    set x [expr {$x + [unit_w ${block}_rd] + $unit_gap}]
}
set rd_x2 [expr {$x - $unit_gap}]

# Place the bridge capacitors under R_D
set cb_y [expr {$rd_y - 2.0 - [unit_h ${block}_cb]}]
set cb_placed {}
set x $right_x
for {set k 0} {$k < $cb_units} {incr k} {
    lappend cb_placed [place ${block}_cb $x $cb_y]
    set x [expr {$x + [unit_w ${block}_cb] + $unit_gap}]
}
set fol_x1 [expr {max($rd_x2, $x - $unit_gap) + 1.0}]
set fol_x2 [expr {$fol_x1 + $riser_w}]
set block_w [expr {max($fol_x2, $right_x + [unit_w ${block}_ccas]) + $margin}]
puts "Devices placed"

# Strap the gain device and the cascode
set m2_straps [mos_straps ${block}_m2 $m2_cx $row_y 1 l $plate_ext $plate_ext]
set m3_straps [mos_straps ${block}_m3 $m3_cx $row_y 1 r $plate_ext $plate_ext]

# Draw the rails
rect m1 0 0 $block_w $rail_w
rect m2 0 0 $block_w $rail_w
via via1 0.5 0.5 [expr {$block_w - 0.5}] [expr {$rail_w - 0.5}]
rect m1 0 $top_y $block_w $block_h
rect m2 0 $top_y $block_w $block_h
via via1 0.5 [expr {$top_y + 0.5}] [expr {$block_w - 0.5}] [expr {$block_h - 0.5}]

# Tie the guard rings and the gain device source to the rails
ring_tab $m2_straps b $rail_w
ring_tab $m3_straps b $rail_w
dict with m2_straps {
    rect m3 [expr {$x0 - 0.2}] 0.5 [expr {$xn + 0.2}] [expr {$row_y - 0.2}]
    via via2 $x0 0.8 $xn [expr {$rail_w - 0.5}]
}

# Strap m2d between the gain device and the cascode
set strap_x1 [expr {[dict get $m2_straps xn] + 0.6}]
set strap_x2 [expr {[dict get $m3_straps x0] - 0.6}]
rect m3 [dict get $m2_straps xn] [expr {$row_y + 0.2}] $strap_x2 [expr {$row_y + $plate_ext}]
rect m3 $strap_x1 [expr {$row_y - $plate_ext}] [dict get $m3_straps x0] [expr {$row_y - 0.2}]
rect m3 $strap_x1 [expr {$row_y - $plate_ext}] $strap_x2 [expr {$row_y + $plate_ext}]

# Join the coupling capacitors on a bar above each row and lift cs_in to the top edge
foreach placed $cc_placed {
    set plate [dict get $placed plate]
    set half [expr {min($stub_max, [width $plate]) / 2.0}]
    set row_top [lindex [dict get $placed bbox] 3]
    rect m4 [expr {[center_x $plate] - $half}] [expr {[lindex $plate 3] - 1.0}] \
        [expr {[center_x $plate] + $half}] [expr {$row_top + 2.4}]
    rect m4 [expr {$cc_x1 + 2.0}] [expr {$row_top + 0.4}] [expr {[center_x $plate] + $half}] [expr {$row_top + 2.4}]
}
rect m3 $cc_x1 $cc_y1 $cc_x2 $cc_y2
set plate [dict get [lindex $cc_placed 0] plate]
set half [expr {min($stub_max, [width $plate]) / 2.0}]
set cs_in_x1 [expr {[center_x $plate] - $half}]
set cs_in_x2 [expr {[center_x $plate] + $half}]
rect m4 $cs_in_x1 [lindex $plate 1] $cs_in_x2 $block_h

# Route g2 from the coupling capacitors and the bias resistor to the gate
set cc_strip [dict get [lindex $cc_placed 0] strip]
set g2_y [expr {$cc_y1 - 0.7}]
via via2 [lindex $cc_strip 0] [expr {$cc_y1 + 0.3}] [lindex $cc_strip 2] [expr {$cc_y1 + 1.3}]
rect m2 [lindex $cc_strip 0] [expr {$g2_y - 0.4}] [lindex $cc_strip 2] [expr {$cc_y1 + 1.35}]
dict with m2_straps {
    rect m2 $join_x1 [expr {$g2_y - 0.4}] [lindex $cc_strip 2] [expr {$g2_y + 0.4}]
    rect m2 $join_x1 $join_y2 $join_x2 [expr {$g2_y + 0.4}]
    rect m2 [expr {$rbias_cx - 0.3}] [expr {$row_y - 0.5}] $join_x2 [expr {$row_y + 0.5}]
}
lassign [dict get $rbias_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
rect m1 [expr {$rbias_cx - 0.2}] $pad_y1 [expr {$rbias_cx + 0.2}] $pad_y2
via via1 [expr {$rbias_cx - 0.13}] [expr {$row_y - 0.3}] [expr {$rbias_cx + 0.13}] [expr {$row_y + 0.3}]

# Route vbn_cs from the bias resistor to the bottom edge
lassign [dict get $rbias_placed top] pad_x1 pad_y1 pad_x2 pad_y2
set vbn_y [expr {($pad_y1 + $pad_y2) / 2.0}]
rect m1 [expr {$rbias_cx - 0.2}] $pad_y1 [expr {$rbias_cx + 0.2}] $pad_y2
via via1 [expr {$rbias_cx - 0.13}] [expr {$vbn_y - 0.3}] [expr {$rbias_cx + 0.13}] [expr {$vbn_y + 0.3}]
via via2 [expr {$rbias_cx - 0.2}] [expr {$vbn_y - 0.3}] [expr {$rbias_cx + 0.2}] [expr {$vbn_y + 0.3}]
rect m3 [expr {$rbias_cx - 0.25}] [expr {$vbn_y - 0.4}] $vbn_x2 [expr {$vbn_y + 0.4}]
rect m3 $vbn_x1 0 $vbn_x2 [expr {$vbn_y + 0.4}]

# Drop a gate join to a metal3 pin on the bottom edge, over the vss rail
proc bias_drop {straps} {
    global rail_w
    dict with straps {
        rect m2 $join_x1 [expr {$rail_w + 0.3}] $join_x2 $join_y1
        via via2 $join_x1 [expr {$rail_w + 0.35}] $join_x2 [expr {$rail_w + 0.95}]
        rect m3 $join_x1 0 $join_x2 [expr {$rail_w + 0.975}]
    }
}

# Route vb_cas to the bottom edge and across to its bypass capacitors
bias_drop $m3_straps
dict with m3_straps {
    stack $join_x1 [expr {$row_y - 0.2}] $join_x2 [expr {$row_y + 1.2}] 2 4
    set plate [dict get [lindex $ccas_placed 0] plate]
    rect m4 $join_x1 [expr {$row_y - 0.3}] [expr {[lindex $plate 0] + 1.0}] [expr {$row_y + 1.3}]
    set vb_cas_x1 $join_x1
    set vb_cas_x2 $join_x2
}
for {set k 1} {$k < $ccas_units} {incr k} {
    set below [dict get [lindex $ccas_placed [expr {$k - 1}]] plate]
    set above [dict get [lindex $ccas_placed $k] plate]
    set half [expr {min($stub_max, [width $below]) / 2.0}]
    rect m4 [expr {[center_x $below] - $half}] [expr {[lindex $below 3] - 1.0}] \
        [expr {[center_x $below] + $half}] [expr {[lindex $above 1] + 1.0}]
}

# Ground the cascode bypass bottom plates
foreach placed $ccas_placed {
    lassign [dict get $placed bbox] box_x1 box_y1 box_x2 box_y2
    lassign [dict get $placed mim] mim_x1 - mim_x2 -
    rect m3 $box_x1 0.5 $box_x2 $box_y2
    via via2 [expr {$mim_x1 + 0.5}] 0.8 [expr {$mim_x2 - 0.5}] [expr {$rail_w - 0.5}]
}

# Lift cs_d from the cascode to the top edge
dict with m3_straps {
    via via3 $x0 [expr {$row_y + 0.45}] $xn [expr {$row_y + $plate_ext - 0.2}]
    rect m4 [expr {$x0 - 0.2}] [expr {$row_y + 0.35}] [expr {$xn + 0.2}] [expr {$row_y + $plate_ext}]
    rect m4 $cs_d_x1 $row_y $cs_d_x2 $block_h
}

# Tie the top of R_D to the vdd rail
foreach placed $rd_placed {
    lassign [dict get $placed top] pad_x1 pad_y1 pad_x2 pad_y2
    rect m1 $pad_x1 $pad_y1 $pad_x2 [expr {$top_y + 0.5}]
}

# Collect td_r from R_D and the bridge capacitors, and lift it to the top edge
foreach placed $rd_placed {
    lassign [dict get $placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
    stack [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}] 1 4
}
lassign [dict get [lindex $rd_placed 0] bottom] td_r_x1 td_bar_y1 - td_bar_y2
set td_bar_x2 [lindex [dict get [lindex $rd_placed end] bottom] 2]
set td_bar_x2 [expr {max($td_bar_x2, [lindex [dict get [lindex $cb_placed end] plate] 2])}]
rect m4 $td_r_x1 $td_bar_y1 $td_bar_x2 $td_bar_y2
set td_r_x2 [expr {$td_r_x1 + $riser_w}]
rect m4 $td_r_x1 $td_bar_y1 $td_r_x2 $block_h
foreach placed $cb_placed {
    set plate [dict get $placed plate]
    rect m4 [lindex $plate 0] [expr {[lindex $plate 3] - 0.5}] [lindex $plate 2] $td_bar_y1
}

# Lift fol_g from the bridge capacitor bottom plates to the top edge
lassign [dict get [lindex $cb_placed 0] bbox] box_x1 box_y1 - box_y2
rect m3 $box_x1 $box_y1 [lindex [dict get [lindex $cb_placed end] bbox] 2] $box_y2
lassign [dict get [lindex $cb_placed end] strip] strip_x1 strip_y1 - -
rect m4 $strip_x1 $strip_y1 $fol_x2 [expr {$strip_y1 + 1.0}]
rect m4 $fol_x1 $strip_y1 $fol_x2 $block_h
puts "Wiring drawn"

# Label the ports
set edge [expr {$block_h - 1.0}]
label_pin cs_in m4 $cs_in_x1 $edge $cs_in_x2 $block_h
label_pin cs_d m4 $cs_d_x1 $edge $cs_d_x2 $block_h
label_pin td_r m4 $td_r_x1 $edge $td_r_x2 $block_h
label_pin fol_g m4 $fol_x1 $edge $fol_x2 $block_h
label_pin vbn_cs m3 $vbn_x1 0 $vbn_x2 1.0
label_pin vb_cas m3 $vb_cas_x1 0 $vb_cas_x2 1.0
label_pin vdd m2 0 $top_y $block_w $block_h
label_pin vss m2 0 0 $block_w $rail_w

# Check and write
write_block
quit -noprompt
