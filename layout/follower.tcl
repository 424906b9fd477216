# Source follower output stage

set block follower

# Devices: instance, generator, size, units, nets (a MIM's top plate first)
# XRFOL is drawn as two series units of l 65 on the same width, which LVS
# merges into one. The replicas carry one dummy finger at each end.
set devices {
    XM4    nfet_01v8           {w 2 l 0.15}      60  {fol_d g4 fs vss_out}
    XM5    nfet_01v8           {w 2 l 0.5}       160 {fs vbn_fol vss_out vss_out}
    XMRSK  nfet_01v8           {w 2 l 0.5}       4   {sink_diode sink_diode vss_out vss_out}
    XMRFOL nfet_01v8           {w 2 l 0.15}      1   {fol_diode fol_diode fol_source vss_out}
    XMLFOL nfet_01v8           {w 2 l 0.15}      5   {fol_lower hg_buf vss_out vss_out}
    XRG1   res_high_po_5p73    {l 0.51}          1   {fg g4}
    XRF    res_high_po_0p35    {l 18}            1   {vb_fol fg}
    XRFOL  res_high_po_0p69    {l 130}           1   {fol_source fol_lower}
    XRFOLL res_high_po_0p69    {l 25.7}          1   {fol_lower vss_out}
    XRFSK  res_high_po_0p69    {l 40}            1   {sink_diode vbn_fol}
    XRFFOL res_high_po_0p69    {l 40}            1   {fol_diode vb_fol}
    XCF    cap_mim_m3_1        {w 22 l 22}       2   {fol_g fg}
    XCSINK cap_mim_m3_1        {w 22 l 22}       1   {vbn_fol vss_out}
    XCOUT  cap_mim_m3_1        {w 22.4 l 22.4}   5   {fs rfout}
    XCFD   cap_mim_m3_1        {w 30 l 30}       6   {fol_d vss_out}
    XCFSK  cap_mim_m3_1        {w 30 l 30}       1   {vbn_fol vss_out}
    XCFFOL cap_mim_m3_1        {w 30 l 30}       1   {vb_fol vss_out}
}
set rfol_units 2
set m5_rows 4
set replica_dummies 1

# Design current (mA)
set stage_current 11.0

# Floorplan rules (um)
set margin 1.0
set riser_w 4.0
set unit_gap 1.5
set corridor_w 7.5
set bar_h 3.3
set rail_w 9.0
set port_w 8.0
set spine_w 3.0
set stub_w 8.0
set res_pitch 2.0
set line_w 0.6
set line_pitch 1.2

source layout/stage_units.tcl

# Local procedures


# Give the diffusion columns, fingers and ring of a placed MOS unit
proc fet_points {name cx cy} {
    global units
    set info [dict get $units $name]
    set nf [dict get $info nf]
    lassign [dict get $info columns] column_x1 - column_x2 -
    set x0 [expr {$cx + $column_x1 + 0.085}]
    set pitch [expr {($column_x2 - $column_x1 - 0.17) / $nf}]
    lassign [finger_columns $x0 $pitch $nf] columns fingers
    lassign [dict get $info ring] ring_x1 ring_y1 ring_x2 ring_y2
    lassign [dict get $info gate] - gate_y1 - gate_y2
    return [dict create columns $columns fingers $fingers cy $cy half [expr {[dict get $info w] / 2.0}] \
        pad_y1 [expr {$gate_y1 - 0.03}] pad_y2 [expr {$gate_y2 + 0.03}] \
        ring_l [expr {$cx + $ring_x1 + 0.085}] ring_r [expr {$cx + $ring_x2 - 0.085}] \
        ring_b [expr {$cy + $ring_y1 + 0.085}] ring_t [expr {$cy + $ring_y2 - 0.085}]]
}

# Drop a via1 on a diffusion column in the upper (u) or lower (l) half of the row
proc column_via {points index half} {
    set x [lindex [dict get $points columns] $index]
    set cy [dict get $points cy]
    set inner 0.15
    set outer [expr {[dict get $points half] - 0.15}]
    if {$half eq "u"} {
        via via1 [expr {$x - 0.13}] [expr {$cy + $inner}] [expr {$x + 0.13}] [expr {$cy + $outer}]
    } else {
        via via1 [expr {$x - 0.13}] [expr {$cy - $outer}] [expr {$x + 0.13}] [expr {$cy - $inner}]
    }
}

# Run a metal2 bar over the columns first to last in one half of the row
proc column_bar {points first last half {x_end ""}} {
    set cy [dict get $points cy]
    set x1 [expr {[lindex [dict get $points columns] $first] - 0.18}]
    set x2 [expr {[lindex [dict get $points columns] $last] + 0.18}]
    if {$x_end ne ""} { set x2 $x_end }
    set outer [expr {[dict get $points half] - 0.1}]
    if {$half eq "u"} {
        rect m2 $x1 [expr {$cy + 0.1}] $x2 [expr {$cy + $outer}]
        return [list $x1 [expr {$cy + 0.1}] $x2 [expr {$cy + $outer}]]
    }
    rect m2 $x1 [expr {$cy - $outer}] $x2 [expr {$cy - 0.1}]
    return [list $x1 [expr {$cy - $outer}] $x2 [expr {$cy - 0.1}]]
}

# Join the gate pad of a finger at one end (t or b) to a diffusion column on metal1
proc pad_tie {points finger column end pad_half} {
    set sign [expr {$end eq "t" ? 1 : -1}]
    set cy [dict get $points cy]
    set finger_x [lindex [dict get $points fingers] $finger]
    set column_x [lindex [dict get $points columns] $column]
    set y1 [expr {$cy + $sign * [dict get $points pad_y1]}]
    set y2 [expr {$cy + $sign * [dict get $points pad_y2]}]
    rect m1 [expr {min($finger_x - $pad_half, $column_x - 0.115)}] [expr {min($y1, $y2)}] \
        [expr {max($finger_x + $pad_half, $column_x + 0.115)}] [expr {max($y1, $y2)}]
    set y3 [expr {$cy + $sign * ([dict get $points half] - 0.05)}]
    rect m1 [expr {$column_x - 0.115}] [expr {min($y3, $y2)}] [expr {$column_x + 0.115}] [expr {max($y3, $y2)}]
}

# Join the top gate pads of fingers first to last on metal1 and lift them to a metal2 bar
proc gate_bar {points first last pad_half} {
    set cy [dict get $points cy]
    set x1 [expr {[lindex [dict get $points fingers] $first] - $pad_half}]
    set x2 [expr {[lindex [dict get $points fingers] $last] + $pad_half}]
    set low [dict get $points pad_y1]
    rect m1 $x1 [expr {$cy + $low}] $x2 [expr {$cy + $low + 0.31}]
    via via1 $x1 [expr {$cy + $low + 0.025}] $x2 [expr {$cy + $low + 0.285}]
    rect m2 $x1 [expr {$cy + $low - 0.025}] $x2 [expr {$cy + $low + 0.335}]
    return [list $x1 [expr {$cy + $low - 0.025}] $x2 [expr {$cy + $low + 0.335}]]
}

# Tie a ring side to metal3 with via1 and via2 on its vertical metal1 bar
proc ring_side_tie {x y1 y2} {
    via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    via via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}

# Lift a MIM's top plate to metal2 through a stack beside it
proc plate_drop {x1 y1 x2 y2} {
    via via3 $x1 $y1 $x2 $y2
    via via2 $x1 $y1 $x2 $y2
}

# Widen a strap from the start of current spreading at 45 degrees into a sheet, in squares
proc spread_squares {length start_w sheet_w} {
    set grow [expr {($sheet_w - $start_w) / 2.0}]
    if {$length <= $grow} {
        return [expr {0.5 * log(($start_w + 2.0 * $length) / $start_w)}]
    }
    return [expr {0.5 * log($sheet_w / $start_w) + ($length - $grow) / $sheet_w}]
}

# Place a resistor unit by its axis x and its top edge
proc place_res {name x top} {
    return [place $name [expr {$x - [unit_w $name] / 2.0}] [expr {$top - [unit_h $name]}]]
}

# Draw a stretch of a replica line on metal2
proc line_rect {net y1 y2} {
    global line_x line_w
    set x [dict get $line_x $net]
    rect m2 [expr {$x - $line_w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $line_w / 2.0}] [expr {max($y1, $y2)}]
}

# Stack a resistor head up to metal2 or metal3 in a box on its axis
proc head_stack {x y1 y2 top} {
    via via1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$top == 3} { via via2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
}

# Jog from a replica line to a resistor head on metal3
proc line_jog {net head_x y1 y2} {
    global line_x
    set x [dict get $line_x $net]
    head_stack $head_x $y1 $y2 3
    via via2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect m3 [expr {$head_x - 0.2}] [expr {$y1 - 0.025}] [expr {$x + 0.2}] [expr {$y2 + 0.025}]
}

# Generate the units
mim_unit ${block}_cf [size XCF w] [size XCF l]
mim_unit ${block}_cout [size XCOUT w] [size XCOUT l]
mim_unit ${block}_cfd [size XCFD w] [size XCFD l]
res_unit ${block}_rg1 sky130_fd_pr__res_high_po_5p73 [size XRG1 l]
res_unit ${block}_rf sky130_fd_pr__res_high_po_0p35 [size XRF l]
res_unit ${block}_rfol sky130_fd_pr__res_high_po_0p69 [expr {[size XRFOL l] / $rfol_units}]
res_unit ${block}_rfoll sky130_fd_pr__res_high_po_0p69 [size XRFOLL l]
res_unit ${block}_rfilt sky130_fd_pr__res_high_po_0p69 [size XRFSK l]
mos_unit ${block}_m4 sky130_fd_pr__nfet_01v8 [list w [size XM4 w] l [size XM4 l] nf [size XM4 count]] ndc psc both
mos_unit ${block}_m5 sky130_fd_pr__nfet_01v8 [list w [size XM5 w] l [size XM5 l] nf [expr {[size XM5 count] / $m5_rows}]] ndc psc
mos_unit ${block}_mrsk sky130_fd_pr__nfet_01v8 \
    [list w [size XMRSK w] l [size XMRSK l] nf [expr {[size XMRSK count] + 2 * $replica_dummies}]] ndc psc
mos_unit ${block}_mrfol sky130_fd_pr__nfet_01v8 \
    [list w [size XMRFOL w] l [size XMRFOL l] nf [expr {[size XMRFOL count] + 2 * $replica_dummies}]] ndc psc
mos_unit ${block}_mlfol sky130_fd_pr__nfet_01v8 [list w [size XMLFOL w] l [size XMLFOL l] nf [size XMLFOL count]] ndc psc both
puts "Units generated"

load $block -silent

# Work out the columns from the left
# The rfout riser runs up the left edge, then come the coupling column (A),
# the output column (B), the corridor, the follower column (C), the drain
# decoupling columns (D and E) and the vss_out rail.
set cf_w [unit_w ${block}_cf]
set cf_h [unit_h ${block}_cf]
set cout_w [unit_w ${block}_cout]
set cout_h [unit_h ${block}_cout]
set cfd_w [unit_w ${block}_cfd]
set cfd_h [unit_h ${block}_cfd]
set riser_x1 $margin
set riser_x2 [expr {$riser_x1 + $riser_w}]
set a_x1 [expr {$riser_x2 + 0.1}]
set b_x1 [expr {$a_x1 + $cout_w + $unit_gap}]
set b_x2 [expr {$b_x1 + $cout_w}]
set c_x1 [expr {$b_x2 + $corridor_w}]
set m5_ring_l [expr {$c_x1 + 0.5}]
set m5_ring_r [expr {$m5_ring_l + [ring_w ${block}_m5]}]
set m4_ring_l [expr {$m5_ring_r - [ring_w ${block}_m4]}]
set replica_ring_l [expr {$m5_ring_r + 1.03}]
set mim_c_x2 [expr {$c_x1 + $cfd_w}]
set res_x0 [expr {max($mim_c_x2 + 1.8, $m5_ring_r + 1.5)}]
set lines_x0 [expr {max($res_x0 + 3 * $res_pitch + 1.0, $replica_ring_l + [ring_w ${block}_mrsk] + 0.9)}]
set c_x2 [expr {$lines_x0 + 4 * $line_pitch + 0.8}]
set d_x1 [expr {$c_x2 + 1.0}]
set e_x1 [expr {$d_x1 + $cfd_w + $unit_gap}]
set e_x2 [expr {$e_x1 + $cfd_w}]
set block_w [grid [expr {$e_x2 + $rail_w - 0.5}]]
set rail_x1 [expr {$block_w - $rail_w}]

# Work out the rows from the top
set tier_top [grid [expr {$margin + 4 * $cout_h + 3 * $unit_gap + 0.4}]]
set tier_top [expr {max($tier_top, $margin + 3 * $cfd_h + 2 * $unit_gap + 1.0)}]
set block_h [grid [expr {$tier_top + 0.6 + $bar_h}]]
set bar_y1 [expr {$tier_top + 0.6}]
puts "Columns and rows worked out"

# Place the coupling and output capacitors
# The output capacitors are mirrored, so their rfout strips face left and
# their fs plates face right.
set cf_placed [list [place ${block}_cf $a_x1 [expr {$tier_top - $cf_h}]] \
    [place ${block}_cf $b_x1 [expr {$tier_top - $cf_h}]]]
set cout_slots {}
set y [expr {$tier_top - $cf_h - $unit_gap}]
for {set tier 0} {$tier < 3} {incr tier} {
    lappend cout_slots [list $a_x1 [expr {$y - $cout_h}]] [list $b_x1 [expr {$y - $cout_h}]]
    set y [expr {$y - $cout_h - $unit_gap}]
}
set cout_placed {}
foreach slot [lrange $cout_slots 0 [expr {[size XCOUT count] - 1}]] {
    lappend cout_placed [place ${block}_cout {*}$slot mirror]
}
lassign [lindex $cout_slots end] csink_x csink_y
set csink_placed [place ${block}_cf $csink_x [expr {$csink_y + $cout_h - $cf_h}] mirror]

# Place the drain decoupling capacitors in columns D and E
set cfd_placed {}
for {set tier 0} {$tier < 3} {incr tier} {
    set y [expr {$tier_top - ($tier + 1) * $cfd_h - $tier * $unit_gap}]
    lappend cfd_placed [place ${block}_cfd $d_x1 $y] [place ${block}_cfd $e_x1 $y]
}

# Place the follower and the sink rows, the follower on top
# The sink rows share their guard ring sides, so their plates meet halfway.
set m4_y [expr {$tier_top - 2.0}]
set m4_to_m5 4.74
set m5_pitch 3.57
set m4_cx [place_mos ${block}_m4 $m4_ring_l $m4_y]
set m5_ys {}
set m5_cxs {}
for {set row 0} {$row < $m5_rows} {incr row} {
    set y [expr {$m4_y - $m4_to_m5 - $row * $m5_pitch}]
    lappend m5_ys $y
    lappend m5_cxs [place_mos ${block}_m5 $m5_ring_l $y]
}
set core_y1 [expr {[lindex $m5_ys end] - 1.8}]

# Place the replicas beside the rows they copy, and the level switch below them
set mrfol_cx [place_mos ${block}_mrfol $replica_ring_l $m4_y]
set mrsk_cx [place_mos ${block}_mrsk $replica_ring_l [lindex $m5_ys 0]]
set mlfol_y [lindex $m5_ys 2]
set mlfol_cx [place_mos ${block}_mlfol $replica_ring_l $mlfol_y]

# Place the sink and follower filter capacitors under the rows
# The top capacitor keeps 1.34 um under the lowest fs plate (capm.11).
set cfsk_placed [place ${block}_cfd $c_x1 [expr {$core_y1 - 1.2 - $cfd_h}]]
set cffol_placed [place ${block}_cfd $c_x1 [expr {$core_y1 - 1.2 - 2 * $cfd_h - $unit_gap}]]
puts "Devices placed"

# Strap the follower and the sink rows
# Plates between rows: fol_d over M4, fs under it, then vss and fs by turns.
set m4_straps [mos_straps ${block}_m4 $m4_cx $m4_y 1 l [expr {$bar_y1 + 0.2 - $m4_y}] [expr {$m4_to_m5 - 0.2}]]
set m5_straps {}
for {set row 0} {$row < $m5_rows} {incr row} {
    set up [expr {$m5_pitch / 2.0 + 0.05}]
    set down [expr {$m5_pitch / 2.0 + 0.05}]
    if {$row == 0} { set up [expr {$m4_to_m5 - 0.2}] }
    if {$row == $m5_rows - 1} { set down 1.8 }
    lappend m5_straps [mos_straps ${block}_m5 [lindex $m5_cxs $row] [lindex $m5_ys $row] 1 l $up $down]
}

# Name the plates between the rows from the top, with their metal3 spans
set x0 [dict get [lindex $m5_straps 0] x0]
set xn [dict get [lindex $m5_straps 0] xn]
set m4_x0 [dict get $m4_straps x0]
set m4_xn [dict get $m4_straps xn]
set row_ys [concat [list $m4_y] $m5_ys]
set plates {}
for {set k 1} {$k <= $m5_rows} {incr k} {
    set net [expr {$k % 2 ? "fs" : "vss"}]
    lappend plates [list $net [expr {[lindex $row_ys $k] + 0.2}] [expr {[lindex $row_ys [expr {$k - 1}]] - 0.2}]]
}
lappend plates [list fs [expr {[lindex $m5_ys end] - 1.8}] [expr {[lindex $m5_ys end] - 0.2}]]

# Lift the fs plates to metal4 strips that meet on the spine in the corridor
# and the vss plates to metal4 strips under the metal5 sheet
set spine_x1 [expr {$b_x2 + 0.4}]
set spine_x2 [expr {$spine_x1 + $spine_w}]
set vss_via3 0
set vss_via4 0
foreach plate $plates {
    lassign $plate net y1 y2
    set box [list $x0 [expr {$y1 + 0.25}] $xn [expr {$y2 - 0.25}]]
    via via3 {*}$box
    if {$net eq "fs"} {
        rect m4 $spine_x1 [expr {$y1 + 0.15}] [expr {$xn + 0.2}] [expr {$y2 - 0.15}]
    } else {
        rect m4 [expr {$x0 - 0.2}] [expr {$y1 + 0.15}] [expr {$xn + 0.2}] [expr {$y2 - 0.15}]
        incr vss_via3 [cut_count via3 {*}$box]
        set box [list $x0 [expr {$y1 + 0.15}] $xn [expr {$y2 - 0.15}]]
        via via4 {*}$box
        incr vss_via4 [cut_count via4 {*}$box]
    }
}

# Lift the follower's drain plate into the fol_d bar along the top edge
set drain_via [list $m4_x0 [expr {$m4_y + 0.45}] $m4_xn [expr {$bar_y1 - 0.05}]]
via via3 {*}$drain_via
rect m4 [expr {$m4_x0 - 0.2}] [expr {$m4_y + 0.35}] [expr {$m4_xn + 0.2}] [expr {$bar_y1 + 0.1}]
set fol_d_x1 [expr {$x0 - 0.2}]
set fol_d_x2 [expr {$e_x2 - 0.9}]
rect m4 $fol_d_x1 $bar_y1 $fol_d_x2 $block_h

# Bridge the follower's guard ring to the first sink row's ring
set m5a [lindex $m5_straps 0]
for {set x [expr {[dict get $m4_straps tie_x1] + 0.3}]} {$x + 2.0 <= [dict get $m4_straps tie_x2]} {set x [expr {$x + 3.0}]} {
    rect m1 $x [dict get $m5a ring_t] [expr {$x + 2.0}] [dict get $m4_straps ring_b]
}

# Tie the shared ring sides under each vss plate at the right of the rows
# The vss plates run on over the replica and switch rows, whose sources they take.
set ring_r [dict get $m5a ring_r]
foreach plate $plates {
    lassign $plate net y1 y2
    if {$net ne "vss"} continue
    set above [expr {$y2 + 0.2}]
    set below [expr {$y1 - 0.2}]
    ring_side_tie $ring_r [expr {$above - 1.3}] [expr {$above - 0.3}]
    ring_side_tie $ring_r [expr {$below + 0.3}] [expr {$below + 1.3}]
}
puts "Rows strapped"

# Give the x of each replica line in the spare column, lowest replica first
set line_x [dict create]
set j 0
foreach net {fol_lower hg_buf sink_diode fol_source fol_diode} {
    dict set line_x $net [expr {$lines_x0 + $j * $line_pitch}]
    incr j
}

# Strap the follower replica
# Columns 0 and 1 are fol_diode and columns 2 and 3 fol_source. The generator
# contacts finger 1 at the top and its neighbours at the bottom, so finger 1
# (the replica) reaches column 1 and the dummies reach the outer columns.
# Neighbouring columns of one net are joined on metal1, because two via1 pads
# side by side at this pitch leave 0.12 um of metal1 between them.
set rfol [fet_points ${block}_mrfol $mrfol_cx $m4_y]
column_via $rfol 1 u
column_via $rfol 2 l
lassign [dict get $rfol columns] column_0 column_1 column_2 column_3
rect m1 [expr {$column_0 - 0.115}] [expr {$m4_y + 0.15}] [expr {$column_1 + 0.115}] [expr {$m4_y + 0.85}]
rect m1 [expr {$column_2 - 0.115}] [expr {$m4_y - 0.85}] [expr {$column_3 + 0.115}] [expr {$m4_y - 0.15}]
set fd_bar [column_bar $rfol 0 1 u [expr {[dict get $line_x fol_diode] + $line_w / 2.0}]]
set fs_bar [column_bar $rfol 2 3 l [expr {[dict get $line_x fol_source] + $line_w / 2.0}]]
pad_tie $rfol 1 1 t 0.145
pad_tie $rfol 0 0 b 0.145
pad_tie $rfol 2 3 b 0.145

# Strap the sink replica
# Columns 2 and 4 are sink_diode and every other column vss_out. Fingers 1 to 4
# are the replica, with their top pads on a bar joined to the drains, and the
# dummies' bottom pads reach the outer columns.
set rsk [fet_points ${block}_mrsk $mrsk_cx [lindex $m5_ys 0]]
foreach index {2 4} { column_via $rsk $index u }
foreach index {0 1 3 5 6} { column_via $rsk $index l }
set sd_bar [column_bar $rsk 2 4 u [expr {[dict get $line_x sink_diode] + $line_w / 2.0}]]
column_bar $rsk 0 6 l
lassign [gate_bar $rsk 1 4 0.23] - - gate_x2 gate_y2
rect m2 [expr {$gate_x2 - 0.3}] [lindex $sd_bar 1] $gate_x2 $gate_y2
pad_tie $rsk 0 0 b 0.23
pad_tie $rsk 5 6 b 0.23
via via2 [lindex [dict get $rsk columns] 0] [expr {[lindex $m5_ys 0] - 0.8}] \
    [lindex [dict get $rsk columns] end] [expr {[lindex $m5_ys 0] - 0.225}]

# Strap the level switch: drains fol_lower, sources vss_out, gates hg_buf
set lfol [fet_points ${block}_mlfol $mlfol_cx $mlfol_y]
foreach index {1 3 5} { column_via $lfol $index u }
foreach index {0 2 4} { column_via $lfol $index l }
set fl_bar [column_bar $lfol 1 5 u [expr {[dict get $line_x fol_lower] + $line_w / 2.0}]]
column_bar $lfol 0 4 l
lassign [gate_bar $lfol 0 4 0.145] - gate_y1 gate_x2 gate_y2
rect m2 $gate_x2 $gate_y1 [expr {[dict get $line_x hg_buf] + $line_w / 2.0}] $gate_y2
via via2 [lindex [dict get $lfol columns] 0] [expr {$mlfol_y - 0.8}] \
    [lindex [dict get $lfol columns] 4] [expr {$mlfol_y - 0.225}]

# Run the vss plates over the replica and switch sources and tie their rings
foreach {points plate_index} [list $rsk 1 $lfol 3] {
    lassign [lindex $plates $plate_index] - y1 y2
    set x2 [expr {[lindex [dict get $points columns] end] + 0.2}]
    rect m3 [expr {$xn + 0.2}] $y1 $x2 $y2
    set cy [dict get $points cy]
    ring_side_tie [dict get $points ring_l] [expr {$cy - 1.3}] [expr {$cy - 0.3}]
}
set rfol_ring_b [dict get $rfol ring_b]
set rsk_ring_t [dict get $rsk ring_t]
rect m1 [expr {[dict get $rfol ring_l] + 0.4}] $rsk_ring_t [expr {[dict get $rfol ring_r] - 0.4}] $rfol_ring_b
puts "Replicas strapped"

# Place the level and filter resistors in the spare column under the replicas
# Their tops step down 1.5 um a column, so each line reaches its own head on
# a metal3 jog over the heads to its right.
set res_top [lindex $m5_ys end]
set res_xs {}
for {set k 0} {$k < 4} {incr k} { lappend res_xs [expr {$res_x0 + $k * $res_pitch}] }
set rfol_a [place_res ${block}_rfol [lindex $res_xs 0] $res_top]
set rfol_b [place_res ${block}_rfol [lindex $res_xs 1] [expr {$res_top - 1.5}]]
set rfoll_placed [place_res ${block}_rfoll [lindex $res_xs 2] [expr {$res_top - 3.0}]]
set rfsk_placed [place_res ${block}_rfilt [lindex $res_xs 2] [expr {$margin + 0.5 + [unit_h ${block}_rfilt]}]]
set rffol_placed [place_res ${block}_rfilt [lindex $res_xs 3] [expr {$res_top - 4.5}]]

# Place the gate stopper beside the follower's gate join, and the bias resistor under it
set rg1_x [expr {$b_x2 + 0.6 + [unit_w ${block}_rg1] / 2.0}]
set rg1_placed [place ${block}_rg1 [expr {$rg1_x - [unit_w ${block}_rg1] / 2.0}] [expr {$m4_y - [unit_h ${block}_rg1] / 2.0}]]
set rf_x [expr {$b_x2 + 1.6}]
set rf_placed [place_res ${block}_rf $rf_x [expr {$m4_y - [unit_h ${block}_rg1] / 2.0 - 0.6}]]
puts "Resistors placed"

# Run the replica lines down to their resistor heads and ports
set jog_y [dict create]
foreach {net placed} [list fol_source $rfol_a fol_lower $rfol_b fol_diode $rffol_placed] {
    set top [lindex [dict get $placed top] 3]
    dict set jog_y $net [list [expr {$top - 0.9}] [expr {$top - 0.3}]]
    line_jog $net [center_x [dict get $placed top]] {*}[dict get $jog_y $net]
}
set top [lindex [dict get $rfoll_placed top] 3]
line_jog fol_lower [center_x [dict get $rfoll_placed top]] [expr {$top - 0.9}] [expr {$top - 0.3}]
line_rect fol_source [lindex $fs_bar 3] [lindex [dict get $jog_y fol_source] 0]
line_rect fol_lower [lindex $fl_bar 3] [expr {$top - 0.9}]
line_rect fol_diode [lindex $fd_bar 3] 0
line_rect sink_diode [lindex $sd_bar 3] 0
line_rect hg_buf [expr {$mlfol_y + 1.495}] 0
set bottom [lindex [dict get $rfsk_placed bottom] 1]
line_jog sink_diode [center_x [dict get $rfsk_placed bottom]] [expr {$bottom + 0.4}] [expr {$bottom + 1.0}]

# Join the two level resistor units at their lower heads
lassign [dict get $rfol_a bottom] pad_x1 pad_y1 - -
lassign [dict get $rfol_b bottom] - - pad_x2 pad_y2
rect m1 $pad_x1 [expr {$pad_y1 + 0.1}] $pad_x2 [expr {$pad_y2 - 0.1}]

# Ground the lower level resistor on the sink filter capacitor's plate
lassign [dict get $rfoll_placed bottom] - pad_y1 - pad_y2
set x [center_x [dict get $rfoll_placed bottom]]
head_stack $x [expr {$pad_y1 + 0.3}] [expr {$pad_y2 - 0.3}] 3
rect m3 [expr {$mim_c_x2 - 0.1}] [expr {$pad_y1 + 0.275}] [expr {$x + 0.2}] [expr {$pad_y2 - 0.275}]

# Bring vbn_fol from the sink filter resistor under the capacitors to the trunk
set trunk_x1 [dict get $m5a join_x1]
set trunk_x2 [dict get $m5a join_x2]
lassign [dict get $rfsk_placed top] - pad_y1 - pad_y2
set x [center_x [dict get $rfsk_placed top]]
head_stack $x [expr {$pad_y1 + 0.4}] [expr {$pad_y2 - 0.4}] 2
rect m2 $trunk_x1 [expr {$pad_y1 + 0.35}] [expr {$x + 0.2}] [expr {$pad_y2 - 0.35}]

# Bring vb_fol from the follower filter resistor on metal1 under the capacitors
# Metal1 crosses the vbn_fol trunk, which runs on metal2.
set cffol_stack_x1 [expr {$b_x2 + 3.8}]
set cffol_stack_x2 [expr {$cffol_stack_x1 + 1.0}]
lassign [dict get $rffol_placed bottom] - pad_y1 - pad_y2
set vb_y1 [expr {$pad_y1 + 0.55}]
set vb_y2 [expr {$pad_y2 - 0.55}]
set x [center_x [dict get $rffol_placed bottom]]
rect m1 $cffol_stack_x1 $vb_y1 [expr {$x + 0.295}] $vb_y2
stack $cffol_stack_x1 $vb_y1 $cffol_stack_x2 $vb_y2 1 4
rect m4 [expr {$cffol_stack_x1 - 0.05}] [expr {$vb_y1 - 0.2}] [expr {[lindex [dict get $cffol_placed plate] 0] + 1.0}] [expr {$vb_y2 + 0.2}]

# Run vb_fol up the corridor to the bias resistor
lassign [dict get $rf_placed bottom] - pad_y1 - pad_y2
rect m1 [expr {$rf_x - 0.2}] [expr {$pad_y1 + 0.1}] [expr {$rf_x + 0.2}] [expr {$pad_y2 - 0.1}]
via via1 [expr {$rf_x - 0.13}] [expr {$pad_y1 + 0.3}] [expr {$rf_x + 0.13}] [expr {$pad_y2 - 0.3}]
rect m2 [expr {$rf_x - 0.3}] $vb_y1 [expr {$rf_x + 0.3}] [expr {$pad_y2 - 0.25}]
rect m2 [expr {$rf_x - 0.3}] $vb_y1 $cffol_stack_x2 $vb_y2

# Join the bias resistor's and the gate stopper's fg heads to the coupling plate
set cf1_x2 [lindex [dict get [lindex $cf_placed 1] bbox] 2]
lassign [dict get $rf_placed top] - pad_y1 - pad_y2
rect m1 [expr {$rf_x - 0.2}] [expr {$pad_y1 + 0.1}] [expr {$rf_x + 0.2}] [expr {$pad_y2 - 0.1}]
via via1 [expr {$rf_x - 0.13}] [expr {$pad_y1 + 0.4}] [expr {$rf_x + 0.13}] [expr {$pad_y2 - 0.4}]
via via2 [expr {$rf_x - 0.15}] [expr {$pad_y1 + 0.4}] [expr {$rf_x + 0.15}] [expr {$pad_y2 - 0.4}]
rect m3 [expr {$cf1_x2 - 0.1}] [expr {$pad_y1 + 0.375}] [expr {$rf_x + 0.2}] [expr {$pad_y2 - 0.375}]
lassign [dict get $rg1_placed top] pad_x1 pad_y1 pad_x2 pad_y2
set fg_box [list [expr {$pad_x1 + 0.3}] [expr {$pad_y1 + 0.6}] [expr {$pad_x2 - 0.3}] [expr {$pad_y2 - 0.5}]]
via via1 {*}$fg_box
via via2 {*}$fg_box
rect m3 [expr {$cf1_x2 - 0.1}] [expr {[lindex $fg_box 1] - 0.025}] [expr {[lindex $fg_box 2] + 0.05}] [expr {[lindex $fg_box 3] + 0.025}]

# Lead g4 from the gate stopper to the follower's gate join
lassign [dict get $rg1_placed bottom] pad_x1 pad_y1 pad_x2 pad_y2
set g4_box [list [expr {$pad_x1 + 0.3}] [expr {$pad_y1 + 0.5}] [expr {$pad_x2 - 0.3}] [expr {$pad_y2 - 0.6}]]
via via1 {*}$g4_box
rect m2 [lindex $g4_box 0] [expr {[lindex $g4_box 1] - 0.05}] [dict get $m4_straps join_x2] [expr {[lindex $g4_box 3] + 0.05}]

# Run the vbn_fol trunk down the sink gate joins to the filter capacitors
set csink_stack [list [expr {$b_x2 + 1.3}] 5.0 [expr {$b_x2 + 2.3}] 6.0]
rect m2 $trunk_x1 [lindex $csink_stack 1] $trunk_x2 [dict get $m5a join_y2]
plate_drop {*}$csink_stack
rect m2 [lindex $csink_stack 0] [lindex $csink_stack 1] $trunk_x2 [lindex $csink_stack 3]
rect m4 [expr {[lindex [dict get $csink_placed plate] 2] - 1.0}] [expr {[lindex $csink_stack 1] - 0.2}] \
    [expr {[lindex $csink_stack 2] + 0.05}] [expr {[lindex $csink_stack 3] + 0.2}]
set cfsk_y [expr {[lindex [dict get $cfsk_placed plate] 3] - 3.0}]
set cfsk_stack [list $cffol_stack_x1 $cfsk_y $cffol_stack_x2 [expr {$cfsk_y + 1.0}]]
plate_drop {*}$cfsk_stack
rect m2 [lindex $cfsk_stack 0] [lindex $cfsk_stack 1] $trunk_x2 [lindex $cfsk_stack 3]
rect m4 [expr {$cffol_stack_x1 - 0.05}] [expr {$cfsk_y - 0.2}] [expr {[lindex [dict get $cfsk_placed plate] 0] + 1.0}] [expr {$cfsk_y + 1.2}]
puts "Bias nets drawn"

# Run the fs spine down the corridor to the output capacitors
# Output capacitors in column B meet the spine with stubs, and those in column
# A through bars in the gaps between their tiers.
set fs_bars {}
foreach {upper lower} [list 0 2 2 4] {
    set y2 [expr {[lindex [dict get [lindex $cout_placed $upper] bbox] 1] - 0.36}]
    set y1 [expr {[lindex [dict get [lindex $cout_placed $lower] bbox] 3] + 0.36}]
    lappend fs_bars [list $y1 $y2]
    set plate [dict get [lindex $cout_placed $upper] plate]
    rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] $y1 [expr {$spine_x1 + 0.5}] $y2
    rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] $y1 [expr {[center_x $plate] + $stub_w / 2.0}] [expr {[lindex $plate 1] + 1.0}]
    set plate [dict get [lindex $cout_placed $lower] plate]
    rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] [expr {[lindex $plate 3] - 1.0}] [expr {[center_x $plate] + $stub_w / 2.0}] $y2
}
set spine_y1 [lindex $fs_bars end 0]
set spine_y2 [expr {[lindex [lindex $plates 0] 2] - 0.15}]
rect m4 $spine_x1 $spine_y1 $spine_x2 $spine_y2
foreach index {1 3} {
    set plate [dict get [lindex $cout_placed $index] plate]
    rect m4 [expr {[lindex $plate 2] - 1.0}] [expr {[center_y $plate] - $stub_w / 2.0}] [expr {$spine_x1 + 0.5}] [expr {[center_y $plate] + $stub_w / 2.0}]
}

# Join the output capacitors' rfout plates on metal3 and lift them up the left edge
foreach {one other} {0 1 2 3 0 2 1 3 2 4} {
    lassign [dict get [lindex $cout_placed $one] bbox] ax1 ay1 ax2 ay2
    lassign [dict get [lindex $cout_placed $other] bbox] bx1 by1 bx2 by2
    if {$ay1 == $by1} {
        rect m3 [expr {$ax2 - 0.1}] $ay1 [expr {$bx1 + 0.1}] $ay2
    } else {
        rect m3 $ax1 [expr {$by2 - 0.1}] $ax2 [expr {$ay1 + 0.1}]
    }
}
# The riser covers the strips of column A, and steps back 0.4 um clear of the
# coupling capacitor's plate above them.
set rfout_y1 [lindex [dict get [lindex $cout_placed 4] strip] 1]
set strip_x2 [lindex [dict get [lindex $cout_placed 0] strip] 2]
rect m4 $riser_x1 $rfout_y1 $riser_x2 $block_h
rect m4 $riser_x1 $rfout_y1 $strip_x2 [lindex [dict get [lindex $cout_placed 0] strip] 3]

# Join the coupling capacitors on fg and fol_g, and lift fol_g to the top edge
lassign [dict get [lindex $cf_placed 0] bbox] - cf_y1 cf_x2 cf_y2
rect m3 [expr {$cf_x2 - 0.1}] $cf_y1 [expr {$b_x1 + 0.1}] $cf_y2
rect m4 [expr {$a_x1 + 0.4}] $bar_y1 $b_x2 $block_h
foreach placed $cf_placed {
    set plate [dict get $placed plate]
    rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] [expr {[lindex $plate 3] - 1.0}] [expr {[center_x $plate] + $stub_w / 2.0}] [expr {$bar_y1 + 0.1}]
}

# Ground CSINK's plate through the corridor onto CFFOL's plate
rect m3 [expr {[lindex [dict get $csink_placed bbox] 2] - 0.1}] [expr {[lindex [dict get $cffol_placed bbox] 1] + 0.8}] [expr {$c_x1 + 0.1}] [expr {[lindex [dict get $csink_placed bbox] 3] - 0.8}]
puts "Capacitors joined"

# Join the drain decoupling plates to the fol_d bar and to bars between their tiers
foreach placed [lrange $cfd_placed 0 1] {
    set plate [dict get $placed plate]
    rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] [expr {[lindex $plate 3] - 1.0}] [expr {[center_x $plate] + $stub_w / 2.0}] [expr {$bar_y1 + 0.1}]
}
for {set tier 1} {$tier < 3} {incr tier} {
    set upper [lrange $cfd_placed [expr {2 * $tier - 2}] [expr {2 * $tier - 1}]]
    set lower [lrange $cfd_placed [expr {2 * $tier}] [expr {2 * $tier + 1}]]
    set y2 [expr {[lindex [dict get [lindex $upper 0] bbox] 1] - 0.36}]
    set y1 [expr {[lindex [dict get [lindex $lower 0] bbox] 3] + 0.36}]
    set x1 [expr {[center_x [dict get [lindex $upper 0] plate]] - $stub_w / 2.0}]
    set x2 [expr {[center_x [dict get [lindex $upper 1] plate]] + $stub_w / 2.0}]
    rect m4 $x1 $y1 $x2 $y2
    foreach placed $upper {
        set plate [dict get $placed plate]
        rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] $y1 [expr {[center_x $plate] + $stub_w / 2.0}] [expr {[lindex $plate 1] + 1.0}]
    }
    foreach placed $lower {
        set plate [dict get $placed plate]
        rect m4 [expr {[center_x $plate] - $stub_w / 2.0}] [expr {[lindex $plate 3] - 1.0}] [expr {[center_x $plate] + $stub_w / 2.0}] $y2
    }
}

# Draw the ground sheets and the vss_out rail
# The decoupling plates share a metal3 sheet that runs under the rail. The
# strips of the other ground plates reach the metal5 sheet through via4 pads
# in the column gaps.
set cfd_y1 [lindex [dict get [lindex $cfd_placed end] bbox] 1]
rect m3 $d_x1 $cfd_y1 $block_w $tier_top
rect m4 [expr {$e_x2 - 0.5}] 0 $block_w $block_h
set rail_via3 [list [expr {$e_x2 + 0.1}] [expr {$cfd_y1 + 0.3}] [expr {$block_w - 0.3}] [expr {$tier_top - 0.3}]]
via via3 {*}$rail_via3
set rail_via4 [list [expr {$e_x2 + 0.1}] 0.3 [expr {$block_w - 0.3}] [expr {$block_h - 0.3}]]
via via4 {*}$rail_via4
rect m5 $rail_x1 0 $block_w $block_h
rect m5 $c_x1 $margin $rail_x1 $tier_top
set pads {}
foreach placed [concat [list $cfsk_placed $cffol_placed] [lrange $cfd_placed 0 0] [lrange $cfd_placed 2 2] [lrange $cfd_placed 4 4]] {
    lassign [dict get $placed bbox] - y1 x2 y2
    set gap_x2 [expr {$x2 + 1.2}]
    if {abs($x2 - $d_x1 - $cfd_w) < 0.01} { set gap_x2 [expr {$e_x1 - 0.005}] }
    rect m4 [expr {$x2 - 0.5}] [expr {$y1 + 0.6}] $gap_x2 [expr {$y2 - 0.6}]
    set pad [list [expr {$x2 - 0.45}] [expr {$y1 + 0.7}] [expr {$gap_x2 - 0.05}] [expr {$y2 - 0.7}]]
    via via4 {*}$pad
    lappend pads $pad
}

# Cover the block with its own substrate region
rect isosub 0 0 $block_w $block_h
puts "Wiring drawn"

# Label the ports
set edge [expr {$block_h - 1.0}]
set plate [dict get [lindex $cf_placed 1] plate]
label_pin fol_g m4 [expr {[center_x $plate] - 3.0}] $edge [expr {[center_x $plate] + 3.0}] $block_h
label_pin rfout m4 $riser_x1 $edge $riser_x2 $block_h
set fol_d_cx [expr {($m4_x0 + $m4_xn) / 2.0}]
label_pin fol_d m4 [expr {$fol_d_cx - $port_w / 2.0}] $edge [expr {$fol_d_cx + $port_w / 2.0}] $block_h
foreach net {sink_diode fol_diode hg_buf} {
    set x [dict get $line_x $net]
    rect m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.5
    label_pin $net m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
}
label_pin vss_out m5 $rail_x1 0 $block_w $block_h

# Check the follower path against the electromigration limits
# A diffusion column between two fingers carries two fingers' current, which
# is the worst case for its mcon, metal1 and via1.
set m4_nf [size XM4 count]
set m5_nf [expr {[size XM5 count] / $m5_rows}]
set row_current [expr {$stage_current / $m5_rows}]
set half [expr {[size XM4 w] / 2.0}]
set column_via1 [cut_count via1 0 0.15 0.26 [expr {$half - 0.15}]]
lassign [dict get $units ${block}_m4 mcon] m4_even_mcon m4_odd_mcon
lassign [dict get $units ${block}_m5 mcon] m5_even_mcon m5_odd_mcon
set m4_column [expr {2.0 * $stage_current / $m4_nf}]
set m5_column [expr {2.0 * $stage_current / [size XM5 count]}]
em_width "fol_d port" $stage_current $port_w met4
em_width "M4 drain sheet" $stage_current [expr {$m4_xn - $m4_x0 + 0.4}] met4
em_cuts "M4 drain plate" $stage_current [cut_count via3 {*}$drain_via] via3
foreach side {drain source} {
    em_cuts "M4 $side bar" $stage_current [cut_count via2 $m4_x0 0.225 $m4_xn [expr {$half - 0.2}]] via2
    em_cuts "M4 $side column" $m4_column $column_via1 via1
    em_width "M4 $side column" $m4_column 0.23 met1
    em_cuts "M4 $side column" $m4_column [expr {min($m4_even_mcon, $m4_odd_mcon)}] mcon
}
em_cuts "fs plate to the spine" [expr {$stage_current - $row_current}] [cut_count via3 $x0 [expr {[lindex $plates 0 1] + 0.25}] $xn [expr {[lindex $plates 0 2] - 0.25}]] via3
em_width "fs spine" [expr {$stage_current - $row_current}] $spine_w met4
em_cuts "fs plate under M5c" [expr {2 * $row_current}] [cut_count via3 $x0 [expr {[lindex $plates 2 1] + 0.25}] $xn [expr {[lindex $plates 2 2] - 0.25}]] via3
em_width "fs strips" [expr {2 * $row_current}] [expr {[lindex $plates 2 2] - [lindex $plates 2 1] - 0.3}] met4
foreach side {drain source} {
    em_cuts "M5 $side bar" $row_current [cut_count via2 $x0 0.225 $xn [expr {$half - 0.2}]] via2
    em_cuts "M5 $side column" $m5_column $column_via1 via1
    em_width "M5 $side column" $m5_column 0.23 met1
    em_cuts "M5 $side column" $m5_column [expr {min($m5_even_mcon, $m5_odd_mcon)}] mcon
}
set vss_box [list $x0 [expr {[lindex $plates 1 1] + 0.25}] $xn [expr {[lindex $plates 1 2] - 0.25}]]
em_cuts "M5 vss plate" [expr {2 * $row_current}] [cut_count via3 {*}$vss_box] via3
em_cuts "M5 vss strip" [expr {2 * $row_current}] [expr {$vss_via4 / 2}] via4
em_width "vss_out sheet" $stage_current [expr {([lindex $m5_ys 0] + $m5_pitch / 2.0) - ([lindex $m5_ys end] - $m5_pitch / 2.0)}] met5
em_width "vss_out rail" $stage_current $rail_w met5

# Sum the ground path from the farthest sink finger to the rail
# The return current leaves the rows through their whole via stacks, then
# spreads at 45 degrees from the height of the rows into the metal5 sheet.
set source_via1 0
set source_via2 0
for {set row 0} {$row < $m5_rows} {incr row} {
    set columns [expr {$row % 2 ? $m5_nf / 2 : $m5_nf / 2 + 1}]
    incr source_via1 [expr {$columns * $column_via1}]
    incr source_via2 [cut_count via2 $x0 0.225 $xn [expr {$half - 0.2}]]
}
set rows_h [expr {([lindex $m5_ys 0] + $m5_pitch / 2.0) - ([lindex $m5_ys end] - $m5_pitch / 2.0)}]
set sheet_h [expr {$tier_top - $margin}]
set squares [spread_squares [expr {$rail_x1 - $x0}] $rows_h $sheet_h]
set ohms [expr {[dict get $cut_ohms via1] / $source_via1 + [dict get $cut_ohms via2] / $source_via2 \
    + [dict get $cut_ohms via3] / $vss_via3 + [dict get $cut_ohms via4] / $vss_via4 + $squares * [dict get $sheet_ohms met5]}]
puts [format "ground path vss_out: %.3f ohm from the farthest M5 finger (%d via1, %d via2, %d via3, %d via4 cuts, %.2f squares of metal5)" \
    $ohms $source_via1 $source_via2 $vss_via3 $vss_via4 $squares]

# Sum the ground path from the farthest drain capacitor along its own tier of the metal3 sheet
set far [lindex $cfd_placed 0]
set squares [expr {([lindex $rail_via3 0] - [center_x [dict get $far mim]]) / $cfd_h}]
set far_y [dict get $far bbox]
set tier_via3 [cut_count via3 [lindex $rail_via3 0] [expr {[lindex $far_y 1] + 0.3}] [lindex $rail_via3 2] [expr {[lindex $far_y 3] - 0.3}]]
set ohms [expr {$squares * [dict get $sheet_ohms met3] + [dict get $cut_ohms via3] / $tier_via3}]
puts [format "ground path vss_out: %.3f ohm from the farthest drain capacitor (%.2f squares of metal3, %d via3 cuts into the rail)" \
    $ohms $squares $tier_via3]

# Sum the ground path from CSINK, the farthest filter capacitor
# Its plate joins CFFOL's plate across the corridor, whose strip and via4 pad
# reach the metal5 sheet.
lassign [dict get $csink_placed bbox] - - fill_x1 -
set fill_h [expr {[lindex [dict get $csink_placed bbox] 3] - [lindex [dict get $cffol_placed bbox] 1] - 1.6}]
set squares3 [expr {($c_x1 - $fill_x1) / $fill_h + $cfd_w / $cfd_h}]
set strip [dict get $units ${block}_cfd strip]
set strip_via3 [cut_count via3 0 [expr {[lindex $strip 1] + 0.08}] 0.32 [expr {[lindex $strip 3] - 0.08}]]
set pad [lindex $pads 1]
set pad_via4 [cut_count via4 {*}$pad]
set squares5 [spread_squares [expr {$rail_x1 - [lindex $pad 2]}] [height $pad] $sheet_h]
set ohms [expr {$squares3 * [dict get $sheet_ohms met3] + [dict get $cut_ohms via3] / $strip_via3 \
    + [dict get $cut_ohms via4] / $pad_via4 + $squares5 * [dict get $sheet_ohms met5]}]
puts [format "ground path vss_out: %.3f ohm from CSINK, the farthest filter capacitor (%.2f squares of metal3, %d via3, %d via4 cuts, %.2f squares of metal5)" \
    $ohms $squares3 $strip_via3 $pad_via4 $squares5]

# Check and write
write_block
quit -noprompt
