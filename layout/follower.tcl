# Source follower output stage

set block follower

# Set device sizes
# C_F is drawn as parallel units no larger than the generator's 30 um limit.
# LVS merges parallel MIM capacitors by area, so two 22 x 22 units match the
# netlist's single 22 x 44 device.
set cf_w 22.0
set cf_l 22.0
set cf_units 2
set rf_l 18.0
set rg1_l 0.51
set m4_w 2.0
set m4_l 0.15
set m4_nf 60
set m5_w 2.0
set m5_l 0.5
set m5_nf 160
set csink_size 22.0
set csink_units 1
# At l = 0.5 um the 5p73 generator draws a 0.34 um body, which Magic flags
# as P+ poly.1a. Every l from 0.51 um up is clean.
set rfd_l 0.51
set rfd_units 8
set cfd_size 30.0
set cfd_units 6
set cout_size 22.4
set cout_units 5

# Set floorplan rules
set margin 1.5
set rail_w 4.0
set unit_gap 1.5
set row_gap 4.0
set plate_ext 2.8
set ring_gap 1.0
set riser_w 6.0
set stub_max 8.0
set cfd_per_row 4
set cout_per_column 3

# Load the drawing procedures
source layout/stage_units.tcl
# Generate the units
mim_unit ${block}_cf $cf_w $cf_l
mim_unit ${block}_csink $csink_size
mim_unit ${block}_cfd $cfd_size
mim_unit ${block}_cout $cout_size
res_unit ${block}_rf sky130_fd_pr__res_high_po_0p35 $rf_l
res_unit ${block}_rg1 sky130_fd_pr__res_high_po_5p73 $rg1_l
res_unit ${block}_rfd sky130_fd_pr__res_high_po_5p73 $rfd_l
mos_unit ${block}_m4 sky130_fd_pr__nfet_01v8 [list w $m4_w l $m4_l nf $m4_nf] ndc psc
mos_unit ${block}_m5 sky130_fd_pr__nfet_01v8 [list w $m5_w l $m5_l nf $m5_nf] ndc psc
puts "Units generated"

load $block -silent

# Join the plates of a column of placed MIM units, listed from the top
proc mim_column_join {placed} {
    global stub_max
    for {set k 1} {$k < [llength $placed]} {incr k} {
        set upper [lindex $placed [expr {$k - 1}]]
        set lower [lindex $placed $k]
        set plate [dict get $upper plate]
        set half [expr {min($stub_max, [width $plate]) / 2.0}]
        rect m4 [expr {[center_x $plate] - $half}] [expr {[lindex [dict get $lower plate] 3] - 1.0}] \
            [expr {[center_x $plate] + $half}] [expr {[lindex $plate 1] + 1.0}]
        lassign [dict get $lower bbox] box_x1 - box_x2 box_y2
        rect m3 $box_x1 $box_y2 $box_x2 [lindex [dict get $upper bbox] 1]
    }
}

# Connect placed top plates to a metal4 bar above or below them
proc plate_stubs {placed bar_y1 bar_y2} {
    global stub_max
    foreach entry $placed {
        set plate [dict get $entry plate]
        set half [expr {min($stub_max, [width $plate]) / 2.0}]
        set cx [center_x $plate]
        if {$bar_y1 > [lindex $plate 3]} {
            rect m4 [expr {$cx - $half}] [expr {[lindex $plate 3] - 1.0}] [expr {$cx + $half}] $bar_y2
        } else {
            rect m4 [expr {$cx - $half}] $bar_y1 [expr {$cx + $half}] [expr {[lindex $plate 1] + 1.0}]
        }
    }
}

# Lay out the drain filter grid, with the sink bypass first in the last row
set grid_cells [lrepeat $cfd_units ${block}_cfd]
set grid_rows {}
while {[llength $grid_cells] > 0} {
    lappend grid_rows [lrange $grid_cells 0 [expr {$cfd_per_row - 1}]]
    set grid_cells [lrange $grid_cells $cfd_per_row end]
}
set last [lindex $grid_rows end]
if {[llength $last] >= $cfd_per_row} {
    lappend grid_rows [lrepeat $csink_units ${block}_csink]
} else {
    lset grid_rows end [concat [lrepeat $csink_units ${block}_csink] $last]
}
set row_count [llength $grid_rows]
set cfd_h [unit_h ${block}_cfd]

# Work out the heights of the rows from the bottom up
set grid_y1 [expr {$rail_w + 1.0}]
set grid_y2 [expr {$grid_y1 + $row_count * $cfd_h + ($row_count - 1) * $row_gap}]
set column_count [expr {($cout_units + $cout_per_column - 1) / $cout_per_column}]
set cout_h [unit_h ${block}_cout]
set column_h [expr {$cout_per_column * $cout_h + ($cout_per_column - 1) * $unit_gap}]
set m5_y [grid [expr {max($grid_y2 + 1.0 + [ring_h ${block}_m5] / 2.0, $rail_w + 3.0 + $column_h)}]]
set m4_y [grid [expr {$m5_y + [ring_h ${block}_m5] / 2.0 + $ring_gap + [ring_h ${block}_m4] / 2.0}]]
set rfd_y1 [expr {$m4_y + [ring_h ${block}_m4] / 2.0 + 1.0}]
set cf_column_h [expr {$cf_units * [unit_h ${block}_cf] + ($cf_units - 1) * $unit_gap}]
set top_y [expr {max($rfd_y1 + [unit_h ${block}_rfd] + 0.6, $rail_w + 1.5 + $cf_column_h + 0.6)}]
set block_h [expr {$top_y + $rail_w}]

# Place the coupling capacitor column at the top left
set cf_placed {}
set y [expr {$top_y - 0.6 - [unit_h ${block}_cf]}]
for {set k 0} {$k < $cf_units} {incr k} {
    lappend cf_placed [place ${block}_cf $margin $y]
    set y [expr {$y - $unit_gap - [unit_h ${block}_cf]}]
}
set cf_x2 [expr {$margin + [unit_w ${block}_cf]}]

# Place the bias resistor beside it with its top end at the fg level
set rg1_info [dict get $units ${block}_rg1]
set rg1_bottom_offset [center_y [dict get $rg1_info bottom]]
set rg1_top_offset [center_y [dict get $rg1_info top]]
set fg_y [expr {$m4_y + 0.5 - $rg1_bottom_offset + $rg1_top_offset}]
set rf_info [dict get $units ${block}_rf]
set rf_x1 [expr {$cf_x2 + 1.5}]
set rf_placed [place ${block}_rf $rf_x1 [expr {$fg_y - [center_y [dict get $rf_info top]] + [lindex [dict get $rf_info bbox] 1]}]]
set rf_x2 [expr {$rf_x1 + [unit_w ${block}_rf]}]
set rf_cx [center_x [dict get $rf_placed bbox]]

# Place the sink and the follower, sharing the fs plate between their rows
set m5_ring_l [expr {$rf_x2 + 3.0}]
set m5_cx [place_mos ${block}_m5 $m5_ring_l $m5_y]
set m5_ring_r [expr {$m5_ring_l + [ring_w ${block}_m5]}]
set rfd_w [unit_w ${block}_rfd]
set rfd_span [expr {$rfd_units * $rfd_w + ($rfd_units - 1) * $unit_gap}]
set m4_ring_l [expr {min($m5_ring_r - [ring_w ${block}_m4], $m5_ring_r + 1.0 - $rfd_span)}]
set m4_ring_l [expr {max($m4_ring_l, $rf_x2 + 4.0 + [unit_w ${block}_rg1])}]
set m4_ring_r [expr {$m4_ring_l + [ring_w ${block}_m4]}]
set m4_cx [place_mos ${block}_m4 $m4_ring_l $m4_y]

# Place the gate stopper left of the follower
set rg1_x1 [expr {$m4_ring_l - 2.5 - [unit_w ${block}_rg1]}]
set rg1_placed [place ${block}_rg1 $rg1_x1 [expr {$m4_y + 0.5 - $rg1_bottom_offset + [lindex [dict get $rg1_info bbox] 1]}]]

# Place the drain filter resistors above the follower, clear of the gate stopper
# The row may be wider than the follower, so it starts just past the stopper.
set x [expr {$m4_ring_l - 1.0}]
set rfd_placed {}
for {set k 0} {$k < $rfd_units} {incr k} {
    lappend rfd_placed [place ${block}_rfd $x $rfd_y1]
    set x [expr {$x + $rfd_w + $unit_gap}]
}

# Place the drain filter grid under the sink
set main_x1 $m5_ring_l
set grid_x1 [expr {$main_x1 + 1.2}]
set grid_placed {}
set grid_x2 $grid_x1
set y_top $grid_y2
foreach row $grid_rows {
    set x $grid_x1
    set placed_row {}
    foreach name $row {
        set entry [place $name $x [expr {$y_top - [unit_h $name]}]]
        dict set entry name $name
        lappend placed_row $entry
        set x [expr {$x + [unit_w $name] + $unit_gap}]
    }
    set grid_x2 [expr {max($grid_x2, $x - $unit_gap)}]
    lappend grid_placed $placed_row
    set y_top [expr {$y_top - $cfd_h - $row_gap}]
}
set main_x2 [expr {max($m5_ring_r, $m4_ring_r) + 0.5}]
set main_x2 [expr {max($main_x2, $grid_x2 + 0.3)}]

# Place the output capacitors in columns at the right
set out_x1 [expr {$main_x2 + 2.0}]
set cout_w [unit_w ${block}_cout]
set cout_columns {}
for {set j 0} {$j < $column_count} {incr j} {
    set x [expr {$out_x1 + $j * ($cout_w + $unit_gap)}]
    set y [expr {$m5_y - 1.5 - $cout_h}]
    set column {}
    for {set k [expr {$j * $cout_per_column}]} {$k < min($cout_units, ($j + 1) * $cout_per_column)} {incr k} {
        lappend column [place ${block}_cout $x $y]
        set y [expr {$y - $unit_gap - $cout_h}]
    }
    lappend cout_columns $column
}
set out_x2 [expr {$out_x1 + $column_count * $cout_w + ($column_count - 1) * $unit_gap}]
set rfout_x1 [expr {$out_x2 + 0.6}]
set rfout_x2 [expr {$rfout_x1 + $riser_w}]
set block_w [expr {$rfout_x2 + $margin}]
puts "Devices placed"

# Strap the follower and the sink
set m4_straps [mos_straps ${block}_m4 $m4_cx $m4_y 1 l [expr {[lindex [dict get [lindex $rfd_placed 0] bottom] 3] - $m4_y}] $plate_ext]
set m5_straps [mos_straps ${block}_m5 $m5_cx $m5_y 1 l $plate_ext [expr {$m5_y - $grid_y2 + 0.5}]]

# Draw the rails and the ground sheet
rect m3 0 0 $block_w $rail_w
rect m3 $main_x1 0 $main_x2 [expr {$m5_y - 0.2}]
rect m1 0 $top_y $block_w $block_h
rect m2 0 $top_y $block_w $block_h
via via1 0.5 [expr {$top_y + 0.5}] [expr {$block_w - 0.5}] [expr {$block_h - 0.5}]

# Tie the guard rings to the ground plate
dict with m5_straps {
    for {set x $tie_x1} {$x + 2.0 <= $tie_x2} {set x [expr {$x + 8.0}]} {
        rect m1 $x [expr {$ring_b - 0.75}] [expr {$x + 2.0}] $ring_b
        stack [expr {$x + 0.2}] [expr {$ring_b - 0.65}] [expr {$x + 1.8}] [expr {$ring_b - 0.25}] 1 3
    }
}
set bridge_x1 [expr {max([dict get $m4_straps tie_x1], [dict get $m5_straps tie_x1])}]
set bridge_x2 [expr {min([dict get $m4_straps tie_x2], [dict get $m5_straps tie_x2])}]
for {set x $bridge_x1} {$x + 2.0 <= $bridge_x2} {set x [expr {$x + 3.0}]} {
    rect m1 $x [dict get $m5_straps ring_t] [expr {$x + 2.0}] [dict get $m4_straps ring_b]
}

# Merge fs between the rows and carry it to the output capacitors
set fs_y1 [expr {$m5_y + 0.2}]
set fs_y2 [expr {$m4_y - 0.2}]
rect m3 [expr {min([dict get $m5_straps x0], [dict get $m4_straps x0]) - 0.2}] $fs_y1 $out_x2 $fs_y2
via via3 [expr {$out_x1 - 0.5}] [expr {$fs_y1 + 0.25}] $out_x2 [expr {$fs_y2 - 0.25}]
rect m4 [expr {$out_x1 - 0.6}] [expr {$fs_y1 + 0.15}] $out_x2 [expr {$fs_y2 - 0.15}]
foreach column $cout_columns {
    plate_stubs [lrange $column 0 0] [expr {$fs_y1 + 0.15}] [expr {$fs_y2 - 0.15}]
    mim_column_join $column
}
lassign [dict get [lindex [lindex $cout_columns 0] 0] bbox] - - - out_y2
set out_y1 $out_y2
foreach column $cout_columns {
    set out_y1 [expr {min($out_y1, [lindex [dict get [lindex $column end] bbox] 1])}]
}
rect m3 $out_x1 $out_y1 $out_x2 $out_y2

# Lift rfout from the output capacitor bottom plates to the top edge
foreach entry [lindex $cout_columns end] {
    lassign [dict get $entry strip] strip_x1 strip_y1 strip_x2 strip_y2
    rect m4 $strip_x1 $strip_y1 $rfout_x1 $strip_y2
}
rect m4 $rfout_x1 [lindex [dict get [lindex [lindex $cout_columns end] end] strip] 1] $rfout_x2 $block_h

# Collect fol_d over both rows and the filter grid
foreach entry $rfd_placed {
    lassign [dict get $entry bottom] pad_x1 pad_y1 pad_x2 pad_y2
    stack [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}] 1 3
    lassign [dict get $entry top] pad_x1 pad_y1 pad_x2 pad_y2
    rect m1 $pad_x1 $pad_y1 $pad_x2 [expr {$top_y + 0.5}]
}
lassign [dict get [lindex $rfd_placed 0] bottom] bar_x1 bar_y1 - bar_y2
set bar_x2 [lindex [dict get [lindex $rfd_placed end] bottom] 2]
rect m3 [expr {$bar_x1 + 0.1}] [expr {$bar_y1 + 0.1}] [expr {$bar_x2 - 0.1}] [expr {$bar_y2 - 0.1}]
dict with m4_straps {
    via via3 $x0 [expr {$m4_y + 0.45}] $xn [expr {$rfd_y1 - 0.3}]
}
set sheet_x1 [expr {min([dict get $m5_straps x0], [dict get $m4_straps x0]) - 0.2}]
set sheet_x2 [expr {max([dict get $m5_straps xn], [dict get $m4_straps xn]) + 0.2}]
set row1_top [lindex [dict get [lindex [lindex $grid_placed 0] 0] bbox] 3]
rect m4 $sheet_x1 [expr {$row1_top + 0.4}] $sheet_x2 [expr {$rfd_y1 - 0.2}]
set fol_d_rows {}
foreach row $grid_placed {
    set filters {}
    foreach entry $row {
        if {[dict get $entry name] eq "${block}_cfd"} { lappend filters $entry }
    }
    lappend fol_d_rows $filters
}
plate_stubs [lindex $fol_d_rows 0] [expr {$row1_top + 0.4}] [expr {$row1_top + 2.0}]
for {set r 1} {$r < $row_count} {incr r} {
    set row_top [lindex [dict get [lindex [lindex $grid_placed $r] 0] bbox] 3]
    set bar_y1 [expr {$row_top + 0.5}]
    set bar_y2 [expr {$row_top + $row_gap - 0.5}]
    set stub_xs {}
    foreach entry [concat [lindex $fol_d_rows $r] [lindex $fol_d_rows [expr {$r - 1}]]] {
        set plate [dict get $entry plate]
        set half [expr {min($stub_max, [width $plate]) / 2.0}]
        lappend stub_xs [expr {[center_x $plate] - $half}] [expr {[center_x $plate] + $half}]
    }
    rect m4 [tcl::mathfunc::min {*}$stub_xs] $bar_y1 [tcl::mathfunc::max {*}$stub_xs] $bar_y2
    plate_stubs [lindex $fol_d_rows $r] $bar_y1 $bar_y2
    plate_stubs [lindex $fol_d_rows [expr {$r - 1}]] $bar_y1 $bar_y2
}

# Route vbn_fol to the bottom edge and its bypass capacitor
dict with m5_straps {
    rect m2 $join_x1 0 $join_x2 $join_y1
    set vbn_x1 $join_x1
    set vbn_x2 $join_x2
}
set sinks {}
foreach row $grid_placed {
    foreach entry $row {
        if {[dict get $entry name] eq "${block}_csink"} { lappend sinks $entry }
    }
}
set plate [dict get [lindex $sinks 0] plate]
set sink_y [center_y $plate]
stack $vbn_x1 [expr {$sink_y - 0.8}] $vbn_x2 [expr {$sink_y + 0.8}] 2 4
rect m4 $vbn_x1 [expr {$sink_y - 1.0}] [expr {[lindex $plate 0] + 1.0}] [expr {$sink_y + 1.0}]

# Join the bypass units on a bar under them
set stub_xs {}
foreach entry $sinks {
    set plate [dict get $entry plate]
    set half [expr {min($stub_max, [width $plate]) / 2.0}]
    set bar_y2 [expr {[lindex [dict get $entry bbox] 1] - 0.3}]
    rect m4 [expr {[center_x $plate] - $half}] [expr {$bar_y2 - 1.5}] [expr {[center_x $plate] + $half}] [expr {[lindex $plate 1] + 1.0}]
    lappend stub_xs [expr {[center_x $plate] - $half}] [expr {[center_x $plate] + $half}]
}
rect m4 [tcl::mathfunc::min {*}$stub_xs] [expr {$bar_y2 - 1.5}] [tcl::mathfunc::max {*}$stub_xs] $bar_y2

# Route g4 and fg through the gate stopper
lassign [dict get $rg1_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
set g4_y [expr {$m4_y + 0.5}]
via via1 [expr {$pad_x1 + 0.1}] [expr {$g4_y - 0.3}] [expr {$pad_x2 - 0.1}] [expr {$g4_y + 0.3}]
rect m2 $pad_x1 [expr {$g4_y - 0.4}] [dict get $m4_straps join_x2] [expr {$g4_y + 0.4}]
lassign [dict get $rg1_placed top] pad_x1 pad_y1 pad_x2 pad_y2
via via1 [expr {$pad_x1 + 0.1}] [expr {$fg_y - 0.3}] [expr {$pad_x2 - 0.1}] [expr {$fg_y + 0.3}]
set fg_strip {}
foreach entry $cf_placed {
    lassign [dict get $entry strip] strip_x1 strip_y1 strip_x2 strip_y2
    if {$strip_y1 < $fg_y - 0.6 && $strip_y2 > $fg_y + 0.6} { set fg_strip [list $strip_x1 $strip_x2] }
}
if {$fg_strip eq {}} { error "fg level misses the coupling capacitor contacts" }
lassign $fg_strip strip_x1 strip_x2
via via2 $strip_x1 [expr {$fg_y - 0.5}] $strip_x2 [expr {$fg_y + 0.5}]
rect m2 $strip_x1 [expr {$fg_y - 0.5}] $pad_x2 [expr {$fg_y + 0.5}]
rect m1 [expr {$rf_cx - 0.2}] [lindex [dict get $rf_placed top] 1] [expr {$rf_cx + 0.2}] [lindex [dict get $rf_placed top] 3]
via via1 [expr {$rf_cx - 0.13}] [expr {$fg_y - 0.3}] [expr {$rf_cx + 0.13}] [expr {$fg_y + 0.3}]
mim_column_join $cf_placed

# Route vb_fol from the bias resistor to the bottom edge
lassign [dict get $rf_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
set vb_y [expr {($pad_y1 + $pad_y2) / 2.0}]
rect m1 [expr {$rf_cx - 0.2}] $pad_y1 [expr {$rf_cx + 0.2}] $pad_y2
via via1 [expr {$rf_cx - 0.13}] [expr {$vb_y - 0.3}] [expr {$rf_cx + 0.13}] [expr {$vb_y + 0.3}]
set vb_x1 [expr {$rf_cx - 0.4}]
set vb_x2 [expr {$rf_cx + 0.4}]
rect m2 $vb_x1 0 $vb_x2 [expr {$vb_y + 0.35}]

# Lift fol_g from the coupling capacitor to the top edge
set cf_top [dict get [lindex $cf_placed 0] plate]
set half [expr {min($stub_max, [width $cf_top]) / 2.0}]
set fol_g_x1 [expr {[center_x $cf_top] - $half}]
set fol_g_x2 [expr {[center_x $cf_top] + $half}]
rect m4 $fol_g_x1 [expr {[lindex $cf_top 3] - 1.0}] $fol_g_x2 $block_h
puts "Wiring drawn"

# Label the ports
set edge [expr {$block_h - 1.0}]
label_pin fol_g m4 $fol_g_x1 $edge $fol_g_x2 $block_h
label_pin rfout m4 $rfout_x1 $edge $rfout_x2 $block_h
label_pin vb_fol m2 $vb_x1 0 $vb_x2 1.0
label_pin vbn_fol m2 $vbn_x1 0 $vbn_x2 1.0
label_pin vdd m2 0 $top_y $block_w $block_h
label_pin vss m3 0 0 $block_w $rail_w

# Check and write
write_block
quit -noprompt
