# Common-gate input stage

set block cg_stage

# Devices: instance, generator, size, count, nets (a MIM's top plate first)
# XMRCG is drawn with one dummy finger at each end, its gate on cg_source.
set devices {
    XM1    nfet_01v8           {w 2 l 0.15}      94 {cg_d g1 rfin vss_in}
    XMRCG  nfet_01v8           {w 2 l 0.15}      2  {cg_diode cg_diode cg_source vss_in}
    XRG    res_high_po_0p69    {l 20}            1  {vbn_cg g1}
    XRFCG  res_high_po_0p69    {l 40}            1  {cg_diode vbn_cg}
    XRSCG  res_high_po_2p85    {l 7.64}          1  {cg_source vss_in}
    XRS    res_high_po_5p73    {l 0.51}          3  {vdd rs_a rs_b cg_supply}
    XCG    cap_mim_m3_1        {w 30 l 30}       3  {g1 vss_in}
    XCS    cap_mim_m3_1        {w 30 l 30}       4  {cg_supply vss_in}
    XCFCG  cap_mim_m3_1        {w 30 l 30}       1  {vbn_cg vss_in}
}

# Capacitor grid, top row first, columns left to right
# The middle column is mirrored, so its plates face the right column and its
# ground strips face those of the left column.
set grid_rows {
    {XCG2  XCG1  XCS3}
    {XCG3  XCS4  XCS2}
    {XCFCG XCS1  -}
}
set grid_orient {"" mirror ""}

# Empty slot of the former drain capacitor (um)
# The coils' own capacitance at cg_d took its place, and the slot keeps the
# row's floorplan.
set drain_slot 8.25

# Design current (mA)
set stage_current 3.0

# Floorplan rules (um)
set rail_w 8.0
set cap_x0 10.1
set cap_y0 0.5
set cap_gap 0.5
set stack_x1 8.45
set stack_x2 8.85
set bridge_w 8.0
set pin_h 1.0
set drain_riser_w 5.0
set supply_riser_w 6.0
set replica_dummies 1
set tie_w 1.0
set tie_pitch 9.0

source layout/stage_units.tcl

# Take a unit's placed outline without drawing it
proc reserve {name x y} {
    global units
    set info [dict get $units $name]
    lassign [dict get $info bbox] box_x1 box_y1
    set dx [grid [expr {$x - $box_x1}]]
    set dy [grid [expr {$y - $box_y1}]]
    set placed [dict create origin [list $dx $dy]]
    foreach key {bbox mim plate} {
        dict set placed $key [shifted [dict get $info $key] $dx $dy]
    }
    return $placed
}

# Local procedures


# Stack vias from metal1 to metal4 in one box, and return the cut counts
proc full_stack {x1 y1 x2 y2} {
    stack $x1 $y1 $x2 $y2 1 4
    return [list [cut_count via1 $x1 $y1 $x2 $y2] [cut_count via2 $x1 $y1 $x2 $y2] [cut_count via3 $x1 $y1 $x2 $y2]]
}

# Join two placed plates that face each other across a grid gap
proc bridge {lower upper} {
    global bridge_w
    set a [dict get $lower plate]
    set b [dict get $upper plate]
    if {abs([center_x $a] - [center_x $b]) < 1.0} {
        set half [expr {$bridge_w / 2.0}]
        rect m4 [expr {[center_x $a] - $half}] [expr {[lindex $a 3] - 1.0}] \
            [expr {[center_x $a] + $half}] [expr {[lindex $b 1] + 1.0}]
    } else {
        set half [expr {$bridge_w / 2.0}]
        rect m4 [expr {[lindex $a 2] - 1.0}] [expr {[center_y $a] - $half}] \
            [expr {[lindex $b 0] + 1.0}] [expr {[center_y $a] + $half}]
    }
}

# Tie a guard ring side down to the ground sheet at the top of a capacitor row
# The cuts keep 0.4 um off the capacitors, clear of capm.5 and capm.8.
proc ring_tie {x ring_y sheet_y} {
    global tie_w
    rect m1 $x [expr {$sheet_y + 0.15}] [expr {$x + $tie_w}] [expr {$ring_y + 0.05}]
    via via1 $x [expr {$sheet_y + 0.2}] [expr {$x + $tie_w}] [expr {$sheet_y + 0.8}]
    via via2 $x [expr {$sheet_y + 0.2}] [expr {$x + $tie_w}] [expr {$sheet_y + 0.8}]
    rect m3 [expr {$x - 0.05}] [expr {$sheet_y - 0.1}] [expr {$x + $tie_w + 0.05}] [expr {$sheet_y + 0.8}]
}

# Join a gate contact pad to the next diffusion column on metal1
proc pad_jumper {finger_x column_x y1 y2} {
    if {$column_x > $finger_x} {
        rect m1 [expr {$finger_x + 0.02}] $y1 [expr {$column_x + 0.115}] $y2
    } else {
        rect m1 [expr {$column_x - 0.115}] $y1 [expr {$finger_x - 0.02}] $y2
    }
}

# Generate the units
mos_unit ${block}_m1 sky130_fd_pr__nfet_01v8 \
    [list w [size XM1 w] l [size XM1 l] nf [size XM1 count]] ndc psc both split
set replica_nf [expr {[size XMRCG count] + 2 * $replica_dummies}]
mos_unit ${block}_mr sky130_fd_pr__nfet_01v8 [list w [size XMRCG w] l [size XMRCG l] nf $replica_nf] ndc psc
res_unit ${block}_rg sky130_fd_pr__res_high_po_0p69 [size XRG l]
res_unit ${block}_rf sky130_fd_pr__res_high_po_0p69 [size XRFCG l]
res_unit ${block}_rscg sky130_fd_pr__res_high_po_2p85 [size XRSCG l]
res_unit ${block}_rs sky130_fd_pr__res_high_po_5p73 [size XRS l]
mim_unit ${block}_cap [size XCG w] [size XCG l]
mim_unit ${block}_cd $drain_slot $drain_slot
puts "Units generated"

load $block -silent

# Place the capacitor grid
set cap_w [unit_w ${block}_cap]
set cap_h [unit_h ${block}_cap]
set caps [dict create]
set row_count [llength $grid_rows]
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {$cap_y0 + ($row_count - 1 - $row) * ($cap_h + $cap_gap)}]
    for {set column 0} {$column < 3} {incr column} {
        set name [lindex $grid_rows $row $column]
        set x [expr {$cap_x0 + $column * ($cap_w + $cap_gap)}]
        if {$name ne "-"} {
            dict set caps $name [place ${block}_cap $x $y [lindex $grid_orient $column]]
        } else {
            set free_slot [list $x $y [expr {$x + $cap_w}] [expr {$y + $cap_h}]]
        }
    }
}
set grid_x2 [expr {$cap_x0 + 3 * $cap_w + 2 * $cap_gap}]
set grid_y2 [expr {$cap_y0 + $row_count * $cap_h + ($row_count - 1) * $cap_gap}]
set capm_top [expr {[lindex [dict get $caps XCG1 mim] 3]}]
set block_w [grid [expr {$grid_x2 + 0.35}]]

# Place the input row above the grid
# The drain capacitor beside the row sets the block height.
set cd_y1 [expr {$grid_y2 + 0.5}]
set block_h [grid [expr {$cd_y1 + [unit_h ${block}_cd]}]]
set row_y [grid [expr {$block_h - 3.5}]]
set replica_ring_l 9.0
set replica_cx [place_mos ${block}_mr $replica_ring_l $row_y]
set m1_ring_l [expr {$replica_ring_l + [ring_w ${block}_mr] + 2.6}]
set m1_cx [place_mos ${block}_m1 $m1_ring_l $row_y]
set m1_ring_r [expr {$m1_ring_l + [ring_w ${block}_m1]}]

# Place the drain riser right of the row, and reserve the slot beside it
set drain_x1 [expr {$m1_ring_r + 2.2}]
set drain_x2 [expr {$drain_x1 + $drain_riser_w}]
set cd_placed [reserve ${block}_cd [expr {$drain_x2 - 0.6}] $cd_y1]
set supply_x1 [expr {[lindex [dict get $cd_placed bbox] 2] + 1.4}]
set supply_x2 [expr {$supply_x1 + $supply_riser_w}]

# Place the bias resistors under the ground rail
# XRFCG and XRG stand side by side on vbn_cg at their lower ends, next to the
# filter capacitor, and XRSCG sits under the replica.
set channel_y1 [expr {[lindex [dict get $caps XCFCG plate] 1] + 25.0}]
set rf_placed [place ${block}_rf 3.0 $channel_y1]
set rg_placed [place ${block}_rg 5.5 $channel_y1]
set rscg_placed [place ${block}_rscg 3.0 [expr {$grid_y2 + 1.5 - [unit_h ${block}_rscg]}]]

# Place the supply resistors in the free slot, in series from the bottom
lassign $free_slot slot_x1 slot_y1 slot_x2 slot_y2
set rs_x1 [expr {($slot_x1 + $slot_x2 - [unit_w ${block}_rs]) / 2.0}]
set rs_placed {}
for {set k 0} {$k < [size XRS count]} {incr k} {
    lappend rs_placed [place ${block}_rs $rs_x1 [expr {3.0 + $k * ([unit_h ${block}_rs] + 1.0)}]]
}
puts "Devices placed"

# Strap the input device, source up to rfin and drain down to cg_d
# The drain bar keeps 2.25 um off the capacitors below, which leaves room for
# the gate stacks under it (capm.11).
set drain_bar_y1 [expr {$capm_top + 2.25}]
set drain_bar_y2 [expr {$row_y - 1.6}]
set source_bar_y1 [expr {$row_y + 1.6}]
set source_bar_y2 [expr {$row_y + 2.9}]
set m1_straps [split_straps ${block}_m1 $m1_cx $row_y 1 [expr {$source_bar_y2 - 0.2 - $row_y}] [expr {$row_y - $drain_bar_y1 - 0.2}]]
dict with m1_straps {}

# Collect the source stubs and lift them to the rfin plate
rect m3 [expr {$x0 - 0.2}] $source_bar_y1 [expr {$xn + 0.2}] $source_bar_y2
set rfin_via [list $x0 [expr {$source_bar_y1 + 0.1}] $xn [expr {$source_bar_y2 - 0.1}]]
via via3 {*}$rfin_via
rect m4 [expr {$x0 - 0.2}] $source_bar_y1 [expr {$xn + 0.2}] $block_h
set rfin_x1 [expr {($x0 + $xn) / 2.0 - 3.0}]
set rfin_x2 [expr {$rfin_x1 + 6.0}]

# Collect the drain stubs and carry them right to the cg_d riser
# The bar stops 1.4 um short of the drain capacitor (capm.11, capm.2b_a).
set drain_bar_x2 [expr {[lindex [dict get $cd_placed mim] 0] - 1.4}]
rect m3 [expr {$x0 - 0.2}] $drain_bar_y1 $drain_bar_x2 $drain_bar_y2
set drain_via [list [expr {$drain_x1 + 0.1}] [expr {$drain_bar_y1 + 0.1}] [expr {$drain_bar_x2 - 0.1}] [expr {$drain_bar_y2 - 0.1}]]
via via3 {*}$drain_via
rect m4 $drain_x1 $drain_bar_y1 $drain_x2 $block_h

# Bring the gate joins down to a g1 bus over the bypass capacitors
# The stack pads keep 1.34 um off the capacitors below (capm.11).
set bus_y1 [expr {$grid_y2 + 0.24}]
set bus_y2 [expr {$grid_y2 + 1.8}]
set gate_stack_y1 [expr {$capm_top + 1.415}]
set gate_stack_y2 [expr {$gate_stack_y1 + 0.5}]
foreach {x1 x2} [list $join_x1 $join_x2 $right_x1 $right_x2] {
    rect m2 $x1 $gate_stack_y1 $x2 $join_y1
    stack $x1 $gate_stack_y1 $x2 $gate_stack_y2 2 4
}
rect m4 $join_x1 $bus_y1 $right_x2 $bus_y2
foreach name {XCG2 XCG1} {
    set plate [dict get $caps $name plate]
    rect m4 [expr {max([lindex $plate 0], $join_x1) + 0.5}] [expr {[lindex $plate 3] - 1.0}] \
        [expr {min([lindex $plate 2], $right_x2) - 0.5}] $bus_y2
}

# Tie the input ring down to the bypass capacitors' ground plates
for {set x [expr {$tie_x1 + 0.5}]} {$x + $tie_w <= $tie_x2 - 0.5} {set x [expr {$x + $tie_pitch}]} {
    ring_tie $x $ring_b $grid_y2
}
puts "Input device strapped"

# Strap the replica
# Columns 0, 1, 3 and 4 are cg_source and column 2 is cg_diode. The generator
# contacts finger 0 at the bottom and alternates from there, so fingers 1 and 2
# (the replica) reach column 2 at both ends and the dummies reach the sources.
set replica_info [dict get $units ${block}_mr]
lassign [dict get $replica_info columns] column_x1 - column_x2 -
set replica_x0 [expr {$replica_cx + $column_x1 + 0.085}]
set replica_pitch [expr {($column_x2 - $column_x1 - 0.17) / $replica_nf}]
set half [expr {[size XMRCG w] / 2.0}]
set drain_column [expr {$replica_dummies + 1}]
for {set i 0} {$i <= $replica_nf} {incr i} {
    set x [expr {$replica_x0 + $i * $replica_pitch}]
    if {$i == $drain_column} {
        via via1 [expr {$x - 0.14}] [expr {$row_y + 0.15}] [expr {$x + 0.14}] [expr {$row_y + $half - 0.25}]
    } else {
        via via1 [expr {$x - 0.14}] [expr {$row_y - $half + 0.25}] [expr {$x + 0.14}] [expr {$row_y - 0.15}]
        if {$i > 0 && $i - 1 != $drain_column} {
            rect m1 [expr {$x - $replica_pitch}] [expr {$row_y - $half + 0.25}] $x [expr {$row_y - 0.15}]
        }
    }
}
set pad_reach [expr {[lindex [dict get $replica_info gate] 1] + 0.11}]
set column_end [expr {$half - 0.1}]
for {set finger 0} {$finger < $replica_nf} {incr finger} {
    set finger_x [expr {$replica_x0 + ($finger + 0.5) * $replica_pitch}]
    if {$finger < $replica_dummies} {
        set column $finger
    } elseif {$finger >= $replica_nf - $replica_dummies} {
        set column [expr {$finger + 1}]
    } else {
        set column $drain_column
    }
    set column_x [expr {$replica_x0 + $column * $replica_pitch}]
    if {$finger % 2 == 0} {
        pad_jumper $finger_x $column_x [expr {$row_y - $pad_reach}] [expr {$row_y - $column_end}]
    } else {
        pad_jumper $finger_x $column_x [expr {$row_y + $column_end}] [expr {$row_y + $pad_reach}]
    }
}
set replica_xn [expr {$replica_x0 + $replica_nf * $replica_pitch}]
set source_y1 [expr {$row_y - $half + 0.1}]
set source_y2 [expr {$row_y - 0.1}]
rect m2 [expr {$replica_x0 - 0.19}] $source_y1 [expr {$replica_xn + 0.19}] $source_y2
set diode_x [expr {$replica_x0 + $drain_column * $replica_pitch}]
set diode_y1 [expr {$source_bar_y2 - 0.7}]
set diode_y2 $source_bar_y2
rect m2 [expr {$diode_x - 0.2}] [expr {$row_y + 0.1}] [expr {$diode_x + 0.2}] $diode_y2
set replica_ring_b [expr {$row_y + [lindex [dict get $replica_info ring] 1] + 0.085}]
ring_tie [expr {$cap_x0 + 0.3}] $replica_ring_b $grid_y2

# Run cg_diode up the channel to the replica and the filter resistor
set line_x1 1.0
set line_x2 2.0
rect m2 $line_x1 0 $line_x2 $diode_y2
rect m2 $line_x1 $diode_y1 [expr {$diode_x + 0.2}] $diode_y2
lassign [dict get $rf_placed top] pad_x1 pad_y1 pad_x2 pad_y2
rect m1 [expr {$line_x1 + 0.05}] [expr {$pad_y1 + 0.3}] $pad_x2 [expr {$pad_y2 - 0.3}]
via via1 [expr {$line_x1 + 0.1}] [expr {$pad_y1 + 0.35}] [expr {$line_x2 - 0.1}] [expr {$pad_y2 - 0.35}]

# Lead cg_source from the replica sources down to its resistor
lassign [dict get $rscg_placed top] pad_x1 pad_y1 pad_x2 pad_y2
via via1 [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}]
rect m2 [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$pad_x2 - 0.05}] $source_y2
rect m2 [expr {$pad_x1 + 0.05}] $source_y1 [expr {$replica_x0 - 0.1}] $source_y2
lassign [dict get $rscg_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
stack [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_y2 - 0.1}] 1 3

# Join the filter resistors on vbn_cg and lift vbn_cg and g1 to their capacitors
lassign [dict get $rf_placed bottom] - bias_y1 - bias_y2
lassign [dict get $rf_placed bottom] pad_x1
set bias_stack [list $stack_x1 [expr {$bias_y1 + 0.3}] $stack_x2 [expr {$bias_y2 - 0.3}]]
rect m1 $pad_x1 [expr {$bias_y1 + 0.2}] [expr {$stack_x2 + 0.05}] [expr {$bias_y2 - 0.2}]
full_stack {*}$bias_stack
set plate [dict get $caps XCFCG plate]
rect m4 [expr {$stack_x1 - 0.005}] [lindex $bias_stack 1] [expr {[lindex $plate 0] + 1.0}] [lindex $bias_stack 3]
lassign [dict get $rg_placed top] pad_x1 gate_y1 - gate_y2
set gate_stack [list $stack_x1 [expr {$gate_y1 + 0.3}] $stack_x2 [expr {$gate_y2 - 0.3}]]
rect m1 $pad_x1 [expr {$gate_y1 + 0.2}] [expr {$stack_x2 + 0.05}] [expr {$gate_y2 - 0.2}]
full_stack {*}$gate_stack
set plate [dict get $caps XCG3 plate]
rect m4 [expr {$stack_x1 - 0.005}] [lindex $gate_stack 1] [expr {[lindex $plate 0] + 1.0}] [lindex $gate_stack 3]

# Bridge the plates of each net across the grid
bridge [dict get $caps XCG3] [dict get $caps XCG2]
bridge [dict get $caps XCS2] [dict get $caps XCS3]
bridge [dict get $caps XCS1] [dict get $caps XCS4]
bridge [dict get $caps XCS4] [dict get $caps XCS2]
puts "Capacitors joined"

# Chain the supply resistors from the vdd pin to the cg_supply plates
lassign [dict get [lindex $rs_placed 0] bottom] pad_x1 pad_y1 pad_x2 pad_y2
set vdd_stack [list [expr {$pad_x1 + 0.15}] [expr {$pad_y1 + 0.15}] [expr {$pad_x2 - 0.15}] [expr {$pad_y2 - 0.15}]]
set vdd_cuts [full_stack {*}$vdd_stack]
set vdd_x1 [lindex $vdd_stack 0]
set vdd_x2 [lindex $vdd_stack 2]
rect m4 $vdd_x1 0 $vdd_x2 [lindex $vdd_stack 3]
for {set k 1} {$k < [llength $rs_placed]} {incr k} {
    lassign [dict get [lindex $rs_placed [expr {$k - 1}]] top] pad_x1 pad_y1 pad_x2 -
    lassign [dict get [lindex $rs_placed $k] bottom] - - - pad_y2
    rect m1 $pad_x1 $pad_y1 $pad_x2 $pad_y2
}
lassign [dict get [lindex $rs_placed end] top] pad_x1 pad_y1 pad_x2 pad_y2
set supply_stack [list [expr {$pad_x1 + 0.15}] [expr {$pad_y1 + 0.15}] [expr {$pad_x2 - 0.15}] [expr {$pad_y2 - 0.15}]]
set supply_cuts [full_stack {*}$supply_stack]
set upper [dict get $caps XCS2 plate]
set left [dict get $caps XCS1 plate]
rect m4 $vdd_x1 [lindex $supply_stack 1] $vdd_x2 [expr {[lindex $upper 1] + 1.0}]
rect m4 [expr {[lindex $left 2] - 1.0}] [expr {[lindex $upper 1] - 9.0}] $vdd_x2 [expr {[lindex $upper 1] - 1.0}]

# Run the cg_supply riser up from the top supply capacitor
set plate [dict get $caps XCS3 plate]
rect m4 $supply_x1 [expr {[lindex $plate 3] - 1.0}] $supply_x2 $block_h

# Draw the metal3 ground sheet under the rail and the grid
# The sheet leaves 0.4 um round the two stacks between the rail and the grid
# (met3.3d).
rect m3 0 0 $rail_w $block_h
set gaps [lsort -real -index 0 [list [list [lindex $bias_stack 1] [lindex $bias_stack 3]] [list [lindex $gate_stack 1] [lindex $gate_stack 3]]]]
set y $cap_y0
foreach gap $gaps {
    lassign $gap gap_y1 gap_y2
    rect m3 $rail_w $y $cap_x0 [expr {$gap_y1 - 0.45}]
    set y [expr {$gap_y2 + 0.45}]
}
rect m3 $rail_w $y $cap_x0 $grid_y2
rect m3 $cap_x0 $cap_y0 $slot_x1 $grid_y2
rect m3 $slot_x1 $slot_y2 $grid_x2 $grid_y2
rect m3 $slot_x2 $cap_y0 $grid_x2 $slot_y2
rect m3 $slot_x1 $cap_y0 $slot_x2 $slot_y1

# Lift the sheet into the vss_in rail
set rail_via3 [list 0.3 0.3 [expr {$rail_w - 0.3}] [expr {$block_h - 0.3}]]
via via3 {*}$rail_via3
rect m4 0 0 $rail_w $block_h
set rail_via4 [list 0.3 0.3 [expr {$rail_w - 0.3}] [expr {$block_h - 0.3}]]
via via4 {*}$rail_via4
rect m5 0 0 $rail_w $block_h

# Cover the block with its own substrate region
rect isosub 0 0 $block_w $block_h
puts "Wiring drawn"

# Check the stage path against the electromigration limits
em_cuts "M1 source columns" $stage_current [expr {$up_count * $up_mcon}] mcon
em_cuts "M1 source stack" $stage_current [expr {$up_count * $via1_cuts}] via1
em_cuts "M1 source stack" $stage_current [expr {$up_count * $via2_cuts}] via2
em_width "M1 source stubs" [expr {$stage_current / $up_count}] $stub_w met3
em_cuts "rfin plate" $stage_current [cut_count via3 {*}$rfin_via] via3
em_width "rfin plate" $stage_current 6.0 met4
em_cuts "M1 drain columns" $stage_current [expr {$down_count * $down_mcon}] mcon
em_cuts "M1 drain stack" $stage_current [expr {$down_count * $via1_cuts}] via1
em_cuts "M1 drain stack" $stage_current [expr {$down_count * $via2_cuts}] via2
em_width "M1 drain stubs" [expr {$stage_current / $down_count}] $stub_w met3
em_width "cg_d drain bar" $stage_current [expr {$drain_bar_y2 - $drain_bar_y1}] met3
em_cuts "cg_d riser" $stage_current [cut_count via3 {*}$drain_via] via3
em_width "cg_d riser" $stage_current $drain_riser_w met4
em_cuts "vdd stack" $stage_current [lindex $vdd_cuts 0] via1
em_cuts "vdd stack" $stage_current [lindex $vdd_cuts 1] via2
em_cuts "vdd stack" $stage_current [lindex $vdd_cuts 2] via3
em_width "vdd pin" $stage_current [expr {$vdd_x2 - $vdd_x1}] met4
em_width "supply resistor pads" $stage_current [width [dict get [lindex $rs_placed 0] top]] met1
em_cuts "cg_supply stack" $stage_current [lindex $supply_cuts 0] via1
em_cuts "cg_supply stack" $stage_current [lindex $supply_cuts 1] via2
em_cuts "cg_supply stack" $stage_current [lindex $supply_cuts 2] via3
em_width "cg_supply riser" $stage_current $supply_riser_w met4

# Sum the ground path from the farthest capacitor to the rail
# The return current spreads over the full height of the grid's metal3 sheet.
set far [dict get $caps XCS3 mim]
set sheet_squares [expr {([center_x $far] - $rail_w) / ($grid_y2 - $cap_y0)}]
set via3_count [cut_count via3 {*}$rail_via3]
set via4_count [cut_count via4 {*}$rail_via4]
set ground_ohm [expr {0.047 * $sheet_squares + 3.41 / $via3_count + 0.38 / $via4_count}]
puts [format "ground path vss_in: %.3f ohm (%.2f metal3 squares from XCS3 to the rail, %d via3, %d via4 cuts in the rail)" \
    $ground_ohm $sheet_squares $via3_count $via4_count]

# Sum it again with the sheet one capacitor row high
# The benches take this bound, since the current may not spread over the grid.
set row_squares [expr {([center_x $far] - $rail_w) / $cap_h}]
set row_ohm [expr {0.047 * $row_squares + 3.41 / $via3_count + 0.38 / $via4_count}]
puts [format "ground path vss_in: %.3f ohm over one capacitor row (%.2f metal3 squares)" $row_ohm $row_squares]

# Label the ports
set edge [expr {$block_h - $pin_h}]
label_pin rfin m4 $rfin_x1 $edge $rfin_x2 $block_h
label_pin cg_d m4 $drain_x1 $edge $drain_x2 $block_h
label_pin cg_supply m4 $supply_x1 $edge $supply_x2 $block_h
label_pin cg_diode m2 $line_x1 0 $line_x2 $pin_h
label_pin vdd m4 $vdd_x1 0 $vdd_x2 $pin_h
label_pin vss_in m5 0 0 $rail_w $block_h

# Check and write
write_block
quit -noprompt
