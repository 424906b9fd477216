# Cascode stage with T-coil load and its bias replicas

set block cascode_stage

# Devices: instance, generator, size, units, nets (a MIM's top plate first)
# XRFCS, XRFCAS, XRCAS and XRCASL are drawn as series units of one width.
# LVS merges series resistors, so 2 x 20 um matches l = 40 and 4 x 25 um
# matches l = 100.
set devices {
    XCC    cap_mim_m3_1            {w 22 l 22}     1  {g2 cs_in}
    XCCAS  cap_mim_m3_1            {w 22 l 22}     1  {vb_cas vss}
    XCB    cap_mim_m3_1            {w 4.75 l 4.75} 1  {td_r fol_g}
    XCFCS  cap_mim_m3_1            {w 30 l 30}     1  {vbn_cs vss}
    XCFCAS cap_mim_m3_1            {w 30 l 30}     1  {vb_cas vss}
    XRBIAS res_high_po_0p35        {l 10}          1  {vbn_cs g2}
    XRD    res_high_po_5p73        {l 0.99}        2  {vdd td_r}
    XRFCS  res_high_po_0p69        {l 20}          2  {cs_diode vbn_cs}
    XRFCAS res_high_po_0p69        {l 20}          2  {cas_diode vb_cas}
    XRCAS  res_high_po_0p69        {l 25}          4  {cas_source cas_lower}
    XRCASL res_high_po_0p69        {l 25}          4  {cas_lower vss}
    XM2    nfet_01v8               {w 2 l 0.15}    31 {m2d g2 vss}
    XM3    nfet_01v8               {w 2 l 0.15}    31 {cs_d vb_cas m2d}
    XMRCS  nfet_01v8               {w 2 l 0.15}    2  {cs_drain cs_diode vss}
    XMCCS  nfet_01v8               {w 2 l 0.15}    2  {cs_diode cas_diode cs_drain}
    XMRCAS nfet_01v8               {w 2 l 0.15}    1  {cas_diode cas_diode cas_source}
    XMLCAS nfet_01v8               {w 2 l 0.15}    5  {cas_lower hg_buf vss}
}

# Design currents (mA)
set stage_current 5.0

# Floorplan rules (um)
set margin 1.5
set pin_h 1.0
set riser_w 4.0
set plate_ext 2.8
set ring_gap 2.0
set res_pitch 1.7
set channel_h 4.4

source layout/stage_units.tcl

# Local procedures

# Draw a short replica row whose fingers have gate contacts at both ends
# The finger pitch is stretched to 0.54 um (min_effl), so each end of every
# finger takes its own poly contact without the generator's alternation.
proc finger_unit {name nf} {
    global units
    unit $name sky130_fd_pr__nfet_01v8 [list w 2 l 0.15 nf $nf min_effl 0.245 min_allc 0 \
        topc 1 botc 1 guard 1 viagt 80 viagb 80 viagl 80 viagr 80]
    lassign [extent $name ndc] column_x1 - column_x2 -
    lassign [extent $name pc] - - - pad_y2
    dict set units $name [dict create bbox [cell_box $name] ring [extent $name psc] \
        first [expr {$column_x1 + 0.085}] pitch [expr {($column_x2 - $column_x1 - 0.17) / $nf}] \
        nf $nf pad [expr {$pad_y2 - 0.085}]]
}

# Place a replica row by its left ring center line and row center, and return its points
proc place_fingers {name x y} {
    global units
    set info [dict get $units $name]
    set cx [place_mos $name $x $y]
    set first [expr {$cx + [dict get $info first]}]
    set pitch [dict get $info pitch]
    set nf [dict get $info nf]
    lassign [finger_columns $first $pitch $nf] columns fingers
    lassign [dict get $info ring] ring_x1 ring_y1 ring_x2 ring_y2
    return [dict create columns $columns fingers $fingers cy $y pad [dict get $info pad] \
        ring_l [expr {$cx + $ring_x1 + 0.2}] ring_r [expr {$cx + $ring_x2 - 0.2}] \
        ring_b [expr {$y + $ring_y1}] ring_t [expr {$y + $ring_y2}] \
        tie_x1 [expr {$cx + $ring_x1 + 0.37}] tie_x2 [expr {$cx + $ring_x2 - 0.37}]]
}


# Via a diffusion column to metal2 in the upper (u) or lower (l) half of the row
proc column_via {row index half} {
    set x [lindex [dict get $row columns] $index]
    set cy [dict get $row cy]
    if {$half eq "u"} {
        via via1 [expr {$x - 0.13}] [expr {$cy + 0.15}] [expr {$x + 0.13}] [expr {$cy + 0.85}]
    } else {
        via via1 [expr {$x - 0.13}] [expr {$cy - 0.85}] [expr {$x + 0.13}] [expr {$cy - 0.15}]
    }
}

# Give the y of a gate contact row, top (t) or bottom (b)
proc pad_y {row end} {
    set sign [expr {$end eq "t" ? 1 : -1}]
    return [expr {[dict get $row cy] + $sign * [dict get $row pad]}]
}

# Join gate contacts first to last on one end with metal1
proc pad_bar {row first last end} {
    set y [pad_y $row $end]
    rect m1 [expr {[lindex [dict get $row fingers] $first] - 0.145}] [expr {$y - 0.115}] \
        [expr {[lindex [dict get $row fingers] $last] + 0.145}] [expr {$y + 0.115}]
}

# Grow an unused gate contact outward to the minimum metal1 area
proc pad_fill {row index end} {
    set x [lindex [dict get $row fingers] $index]
    set y [pad_y $row $end]
    set sign [expr {$end eq "t" ? 1 : -1}]
    set y2 [expr {$y + $sign * 0.19}]
    rect m1 [expr {$x - 0.145}] [expr {min($y - 0.115, $y2)}] [expr {$x + 0.145}] [expr {max($y + 0.115, $y2)}]
}

proc pad_via {row index end} {
    set x [lindex [dict get $row fingers] $index]
    set y [pad_y $row $end]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tie an outer column and the gate contacts beside it to the guard ring
proc ring_tie {row side} {
    set cy [dict get $row cy]
    if {$side eq "l"} {
        set column [lindex [dict get $row columns] 0]
        set finger [lindex [dict get $row fingers] 0]
        set edge [dict get $row ring_l]
        rect m1 [expr {$edge - 0.05}] [expr {$cy - 0.4}] $column [expr {$cy + 0.4}]
        foreach end {t b} {
            set y [pad_y $row $end]
            rect m1 [expr {$edge - 0.05}] [expr {$y - 0.115}] [expr {$finger + 0.145}] [expr {$y + 0.115}]
        }
    } else {
        set column [lindex [dict get $row columns] end]
        set finger [lindex [dict get $row fingers] end]
        set edge [dict get $row ring_r]
        rect m1 $column [expr {$cy - 0.4}] [expr {$edge + 0.05}] [expr {$cy + 0.4}]
        foreach end {t b} {
            set y [pad_y $row $end]
            rect m1 [expr {$finger - 0.145}] [expr {$y - 0.115}] [expr {$edge + 0.05}] [expr {$y + 0.115}]
        }
    }
}


# Place a resistor by its center line, its top head level with the others
proc place_res {name x} {
    global units res_top
    set half [expr {[unit_w $name] / 2.0}]
    return [place $name [expr {$x - $half}] [expr {$res_top - [unit_h $name]}]]
}

# Lead a resistor head to metal2
proc head_via {placed end} {
    lassign [dict get $placed $end] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    via via1 [expr {$cx - 0.13}] [expr {$y1 + 0.2}] [expr {$cx + 0.13}] [expr {$y2 - 0.2}]
    return [list $cx [expr {($y1 + $y2) / 2.0}]]
}

proc jumper {first second end} {
    lassign [dict get $first $end] x1 y1
    lassign [dict get $second $end] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# Chain series units with metal1 jumpers, bottom first
proc chain {placed} {
    set end bottom
    for {set k 1} {$k < [llength $placed]} {incr k} {
        jumper [lindex $placed [expr {$k - 1}]] [lindex $placed $k] $end
        set end [expr {$end eq "bottom" ? "top" : "bottom"}]
    }
}

# Tie a guard ring down to the channel rail with metal1 tabs
proc ring_tabs {x1 x2 ring_b} {
    global rail_y2
    if {$x2 - $x1 < 2.0} {
        rect m1 $x1 [expr {$rail_y2 - 0.1}] $x2 [expr {$ring_b + 0.1}]
        return
    }
    for {set x $x1} {$x + 2.0 <= $x2 + 0.001} {set x [expr {$x + 3.0}]} {
        rect m1 $x [expr {$rail_y2 - 0.1}] [expr {$x + 2.0}] [expr {$ring_b + 0.1}]
    }
}

# Stack down from a capacitor's top plate stub to metal2 in the channel
proc plate_stack {x y1 y2} {
    rect m4 [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
    via via3 [expr {$x - 0.35}] [expr {$y2 - 0.55}] [expr {$x + 0.35}] [expr {$y2 - 0.05}]
    via via2 [expr {$x - 0.3}] [expr {$y2 - 0.55}] [expr {$x + 0.3}] [expr {$y2 - 0.05}]
}

# Stack a resistor head up to metal4
proc head_stack {placed end} {
    lassign [dict get $placed $end] x1 y1 x2 y2
    set x1 [expr {$x1 + 0.1}]
    set x2 [expr {$x2 - 0.1}]
    set y1 [expr {$y1 + 0.1}]
    set y2 [expr {$y2 - 0.1}]
    stack $x1 $y1 $x2 $y2 1 4
    return [list $x1 $y1 $x2 $y2]
}

# Count the cuts on one half of an RF row
# Each half of a 31-finger row has 16 of its 32 diffusion columns.
proc row_cuts {straps cy side} {
    global plate_ext
    dict with straps {
        set sign [expr {$side eq "u" ? 1 : -1}]
        set near [expr {$cy + $sign * 0.1}]
        set far [expr {$cy + $sign * 0.95}]
        set low [expr {min($near, $far)}]
        set high [expr {max($near, $far)}]
        set mcon [expr {[cuts MCON [expr {$x0 - 0.1}] [expr {$cy - 0.95}] [expr {$xn + 0.1}] [expr {$cy + 0.95}]] / 2}]
        return [list $mcon [cuts VIA1 [expr {$x0 - 0.2}] $low [expr {$xn + 0.2}] $high] \
            [cuts VIA2 [expr {$x0 - 0.2}] $low [expr {$xn + 0.2}] $high]]
    }
}

# Generate the units
mim_unit ${block}_cc [size XCC w]
mim_unit ${block}_ccas [size XCCAS w]
mim_unit ${block}_cb [size XCB w]
mim_unit ${block}_cf [size XCFCS w]
res_unit ${block}_rbias sky130_fd_pr__res_high_po_0p35 [size XRBIAS l]
res_unit ${block}_rd sky130_fd_pr__res_high_po_5p73 [size XRD l]
res_unit ${block}_rf sky130_fd_pr__res_high_po_0p69 [size XRFCS l]
res_unit ${block}_rl sky130_fd_pr__res_high_po_0p69 [size XRCAS l]
mos_unit ${block}_m2 sky130_fd_pr__nfet_01v8 [list w [size XM2 w] l [size XM2 l] nf [size XM2 count]] ndc psc both
mos_unit ${block}_m3 sky130_fd_pr__nfet_01v8 [list w [size XM3 w] l [size XM3 l] nf [size XM3 count]] ndc psc both
finger_unit ${block}_rcs [expr {[size XMRCS count] + [size XMCCS count] + 2}]
finger_unit ${block}_rcas [expr {[size XMRCAS count] + 2}]
finger_unit ${block}_lcas [size XMLCAS count]
puts "Units generated"

load $block -silent

# Work out the bands from the bottom up
set cf_w [unit_w ${block}_cf]
set cf_h [unit_h ${block}_cf]
set cf_y1 2.0
set cf_y2 [expr {$cf_y1 + $cf_h}]
set row_y [grid [expr {$cf_y2 + $channel_h + $plate_ext}]]
set top_y1 [expr {$row_y + $plate_ext + 2.6}]
set block_h [grid [expr {$top_y1 + [unit_h ${block}_cc] + 0.6}]]

# Work out the row from the left
set m2_ring_l [expr {$margin + 1.8}]
set rcs_ring_l [expr {$m2_ring_l + [ring_w ${block}_m2] + $ring_gap}]
set m3_ring_l [expr {$rcs_ring_l + [ring_w ${block}_rcs] + $ring_gap}]
set rcas_ring_l [expr {$m3_ring_l + [ring_w ${block}_m3] + 2.6}]
set lcas_ring_l [expr {$rcas_ring_l + [ring_w ${block}_rcas] + 1.2}]
set drop_x1 [expr {$lcas_ring_l + [ring_w ${block}_lcas] + 1.0}]
set drop_x2 [expr {$drop_x1 + 2.0}]

# Work out the top band from the left
set cs_in_x1 $margin
set cs_in_x2 [expr {$cs_in_x1 + $riser_w}]
set cc_x1 [expr {$cs_in_x2 - 0.5}]
set cs_d_x1 [expr {$cc_x1 + [unit_w ${block}_cc] + 2.5}]
set cs_d_x2 [expr {$cs_d_x1 + $riser_w}]
set ccas_x1 [expr {$cs_d_x2 + 1.5}]
set td_r_x1 [expr {$ccas_x1 + [unit_w ${block}_ccas] + 1.0}]
set td_r_x2 [expr {$td_r_x1 + $riser_w}]
set cb_x1 [expr {$td_r_x2 + 0.5}]
set fol_x1 [expr {$cb_x1 + [unit_w ${block}_cb] - 0.5}]
set fol_x2 [expr {$fol_x1 + $riser_w}]
set block_w [grid [expr {$fol_x2 + $margin}]]

# Place the filter capacitors along the bottom
set cfcs [place ${block}_cf $margin $cf_y1]
set cfcas_x1 [expr {$margin + $cf_w + 1.5}]
set cfcas [place ${block}_cf $cfcas_x1 $cf_y1]

# Place the cascode row
set m2_cx [place_mos ${block}_m2 $m2_ring_l $row_y]
set m3_cx [place_mos ${block}_m3 $m3_ring_l $row_y]
set rcs [place_fingers ${block}_rcs $rcs_ring_l $row_y]
set rcas [place_fingers ${block}_rcas $rcas_ring_l $row_y]
set lcas [place_fingers ${block}_lcas $lcas_ring_l $row_y]

# Place R_D side by side under the td_r riser
set rd_y1 [expr {$row_y - [unit_h ${block}_rd] / 2.0}]
set rd_placed {}
set x [expr {$drop_x2 + 1.2}]
for {set k 0} {$k < [size XRD count]} {incr k} {
    lappend rd_placed [place ${block}_rd $x $rd_y1]
    set x [expr {$x + [unit_w ${block}_rd] + 1.0}]
}

# Place the coupling, cascode bypass and bridge capacitors along the top
set cc [place ${block}_cc $cc_x1 $top_y1 mirror]
set ccas [place ${block}_ccas $ccas_x1 $top_y1]
set cb_y1 [expr {$block_h - 0.6 - [unit_h ${block}_cb]}]
set cb [place ${block}_cb $cb_x1 $cb_y1]
puts "Devices placed"

set res_top [expr {$cf_y2 - 0.6}]
set m2_join_x [expr {$m2_ring_l - 1.1}]
set m3_join_x [expr {$m3_ring_l + [ring_w ${block}_m3] + 1.1}]
set rcs_center [lindex [dict get $rcs columns] 3]
set rbias [place_res ${block}_rbias $m2_join_x]
set rfcs {}
foreach x [list [expr {$rcs_center - $res_pitch}] $rcs_center] {
    lappend rfcs [place_res ${block}_rf $x]
}
set rfcas {}
set rcasl_chain {}
set x $m3_join_x
foreach count [list [size XRFCAS count] [expr {[size XRCAS count] + [size XRCASL count]}]] \
        name [list ${block}_rf ${block}_rl] list_name {rfcas rcasl_chain} {
    for {set k 0} {$k < $count} {incr k} {
        lappend $list_name [place_res $name $x]
        set x [expr {$x + $res_pitch}]
    }
}
set rcas_last [expr {[size XRCAS count] - 1}]
puts "Resistors placed"

# Strap the gain device and the cascode
set m2_straps [mos_straps ${block}_m2 $m2_cx $row_y 1 l $plate_ext $plate_ext]
set m3_straps [mos_straps ${block}_m3 $m3_cx $row_y 1 r $plate_ext $plate_ext]

# Join m2d from the gain device's upper plate to the cascode's lower plate over the replica
set strap_x1 [expr {[dict get $m2_straps xn] + 0.6}]
set strap_x2 [expr {[dict get $m3_straps x0] - 0.6}]
rect m3 [dict get $m2_straps xn] [expr {$row_y + 0.2}] $strap_x2 [expr {$row_y + $plate_ext}]
rect m3 $strap_x1 [expr {$row_y - $plate_ext}] [dict get $m3_straps x0] [expr {$row_y - 0.2}]
rect m3 $strap_x1 [expr {$row_y - $plate_ext}] $strap_x2 [expr {$row_y + $plate_ext}]

# Wire the M2 and M3 replica: dummy, XMRCS, XMCCS, XMCCS, XMRCS, dummy
# Columns run vss vss cs_drain cs_diode cs_drain vss vss.
ring_tie $rcs l
ring_tie $rcs r
foreach {first last} {0 1 5 6} {
    column_via $rcs $first l
    column_via $rcs $last l
    rect m2 [expr {[lindex [dict get $rcs columns] $first] - 0.13}] [expr {$row_y - 0.9}] \
        [expr {[lindex [dict get $rcs columns] $last] + 0.13}] [expr {$row_y - 0.1}]
}
column_via $rcs 2 u
column_via $rcs 4 u
rect m2 [expr {[lindex [dict get $rcs columns] 2] - 0.13}] [expr {$row_y + 0.1}] \
    [expr {[lindex [dict get $rcs columns] 4] + 0.13}] [expr {$row_y + 0.9}]

# Tie the XMRCS gates and the shared drain (cs_diode) on the bottom contacts
column_via $rcs 3 l
pad_via $rcs 1 b
pad_via $rcs 4 b
set rcs_bottom [pad_y $rcs b]
rect m2 [expr {[lindex [dict get $rcs fingers] 1] - 0.13}] [expr {$rcs_bottom - 0.18}] \
    [expr {[lindex [dict get $rcs fingers] 4] + 0.13}] [expr {$rcs_bottom + 0.18}]
rect m2 [expr {$rcs_center - 0.13}] [expr {$rcs_bottom}] [expr {$rcs_center + 0.13}] [expr {$row_y - 0.5}]
pad_fill $rcs 1 t
pad_fill $rcs 4 t
pad_fill $rcs 2 b
pad_fill $rcs 3 b

# Tie the XMCCS gates (cas_diode) on the top contacts and lead them around the ring
pad_bar $rcs 2 3 t
pad_via $rcs 2 t
set wrap_x [expr {[dict get $rcs ring_r] + 0.9}]
set wrap_y [expr {[dict get $rcs ring_t] + 0.5}]
set x [lindex [dict get $rcs fingers] 2]
rect m2 [expr {$x - 0.13}] [pad_y $rcs t] [expr {$x + 0.13}] [expr {$wrap_y + 0.15}]
rect m2 [expr {$x - 0.13}] [expr {$wrap_y - 0.15}] [expr {$wrap_x + 0.15}] [expr {$wrap_y + 0.15}]

# Wire the cascode level replica: dummy, XMRCAS, dummy
# The dummies are shorted to the nets beside them: cas_diode, cas_source.
foreach index {0 1} { column_via $rcas $index l }
set cas_diode_x [expr {([lindex [dict get $rcas columns] 0] + [lindex [dict get $rcas columns] 1]) / 2.0}]
pad_bar $rcas 0 1 b
pad_via $rcas 0 b
pad_via $rcas 1 b
rect m2 [expr {[lindex [dict get $rcas columns] 0] - 0.13}] [expr {[pad_y $rcas b] - 0.18}] \
    [expr {[lindex [dict get $rcas fingers] 1] + 0.13}] [expr {$row_y - 0.1}]
foreach index {2 3} { column_via $rcas $index u }
set cas_source_x [lindex [dict get $rcas columns] 3]
rect m2 [expr {[lindex [dict get $rcas columns] 2] - 0.13}] [expr {$row_y + 0.1}] \
    [expr {$cas_source_x + 0.13}] [expr {$row_y + 0.9}]
pad_via $rcas 2 t
set x [lindex [dict get $rcas fingers] 2]
rect m2 [expr {$x - 0.13}] [expr {$row_y + 0.5}] [expr {$x + 0.13}] [pad_y $rcas t]
pad_fill $rcas 0 t
pad_fill $rcas 1 t
pad_fill $rcas 2 b

# Wire the cascode level switch XMLCAS: even columns vss, odd columns cas_lower
rect m1 [expr {[dict get $lcas ring_l] - 0.05}] [expr {$row_y - 0.4}] [lindex [dict get $lcas columns] 0] [expr {$row_y + 0.4}]
set lcas_columns [dict get $lcas columns]
for {set index 0} {$index < [llength $lcas_columns]} {incr index} {
    column_via $lcas $index [expr {$index % 2 ? "l" : "u"}]
}
rect m2 [expr {[lindex $lcas_columns 0] - 0.13}] [expr {$row_y + 0.1}] \
    [expr {[lindex $lcas_columns end-1] + 0.13}] [expr {$row_y + 0.9}]
set cas_lower_x [expr {[dict get $lcas ring_r] + 0.55}]
rect m2 [expr {[lindex $lcas_columns 1] - 0.13}] [expr {$row_y - 0.9}] \
    [expr {$cas_lower_x + 0.15}] [expr {$row_y - 0.1}]
pad_bar $lcas 0 end t
pad_bar $lcas 0 end b
set hg_buf_x [lindex [dict get $lcas fingers] 2]
pad_via $lcas 2 b

# Work out the channel levels between the filter capacitors and the row
set rail_y1 [expr {$cf_y2 + 0.6}]
set rail_y2 [expr {$rail_y1 + 0.6}]
set stack_y [expr {$cf_y2 + 1.95}]
set lane_y [expr {$cf_y2 + 2.8}]
set jog_y [expr {$cf_y2 + 1.9}]

# Chain the resistors under the filter capacitors
chain $rfcs
chain $rfcas
chain [lrange $rcasl_chain 0 $rcas_last]
chain [lrange $rcasl_chain [expr {$rcas_last + 1}] end]
jumper [lindex $rcasl_chain $rcas_last] [lindex $rcasl_chain [expr {$rcas_last + 1}]] top

# Tie every vss piece of the channel on a metal1 rail
set m2_plate_x1 [expr {[dict get $m2_straps x0] - 0.2}]
set m2_plate_x2 [expr {[dict get $m2_straps xn] + 0.2}]
set vss_end [lindex [dict get [lindex $rcasl_chain end] top] 2]
rect m1 $m2_plate_x1 $rail_y1 [expr {$vss_end + 0.3}] $rail_y2
rect m3 $m2_plate_x1 [expr {$cf_y2 - 1.0}] $m2_plate_x2 [expr {$row_y - $plate_ext}]
foreach {x1 x2} [list [expr {$m2_plate_x1 + 1.0}] [expr {$m2_plate_x2 - 1.0}] \
        [expr {$drop_x1 + 0.3}] [expr {$drop_x2 - 0.3}]] {
    via via1 $x1 [expr {$rail_y1 + 0.15}] $x2 [expr {$rail_y2 - 0.15}]
    via via2 $x1 [expr {$rail_y1 + 0.1}] $x2 [expr {$rail_y2 - 0.1}]
}
rect m3 $drop_x1 [expr {$cf_y2 - 1.0}] $drop_x2 [expr {$top_y1 + 1.0}]
lassign [dict get [lindex $rcasl_chain end] top] x1 - x2 y2
rect m1 $x1 [expr {$y2 - 0.5}] $x2 $rail_y2

# Tie the guard rings down to the rail
foreach straps [list $m2_straps $m3_straps] {
    dict with straps { ring_tabs $tie_x1 $tie_x2 $ring_b }
}
foreach row [list $rcs $rcas $lcas] {
    dict with row { ring_tabs $tie_x1 $tie_x2 $ring_b }
}

# Join the filter capacitor bottom plates and drop vss to the bottom edge
set cfcs_x2 [expr {$margin + $cf_w}]
rect m3 [expr {$cfcs_x2 - 0.2}] $cf_y1 [expr {$cfcas_x1 + 0.2}] $cf_y2
rect m3 $margin 0 $cfcs_x2 [expr {$cf_y1 + 0.2}]
set vss_x1 [expr {$margin + 1.5}]
set vss_x2 [expr {$cfcs_x2 - 2.0}]
via via3 $vss_x1 0.2 $vss_x2 1.0
rect m4 $vss_x1 0 $vss_x2 1.2

# Lead g2 from the bias resistor to the gain device's gate join
set m2_join_y1 [dict get $m2_straps join_y1]
lassign [head_via $rbias top] x y
rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$m2_join_y1 + 0.1}]

# Lead vbn_cs from the bias resistor and the filter to its capacitor
lassign [head_via $rbias bottom] x_rbias y_rbias
lassign [head_via [lindex $rfcs 0] top] x_vbn y_vbn
rect m2 [expr {$x_rbias - 0.15}] [expr {$y_rbias - 0.15}] [expr {$x_vbn + 0.15}] [expr {$y_rbias + 0.15}]
rect m2 [expr {$x_vbn - 0.15}] [expr {$y_rbias - 0.15}] [expr {$x_vbn + 0.15}] $stack_y
plate_stack $x_vbn [expr {[lindex [dict get $cfcs plate] 3] - 1.0}] $stack_y

# Lead cs_diode from the bottom edge to the filter and the replica
lassign [head_via [lindex $rfcs 1] top] x y
set cs_diode_pin [expr {$x + 1.1}]
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$rcs_bottom - 0.1}]
rect m2 [expr {$cs_diode_pin - 0.2}] 0 [expr {$cs_diode_pin + 0.2}] [expr {$jog_y + 0.15}]
rect m2 [expr {$x - 0.15}] [expr {$jog_y - 0.15}] [expr {$cs_diode_pin + 0.2}] [expr {$jog_y + 0.15}]

# Lead vb_cas from the cascode's gate join to its filter and capacitor
lassign [head_via [lindex $rfcas 0] top] x y
rect m2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {[dict get $m3_straps join_y1] + 0.1}]
plate_stack $x [expr {[lindex [dict get $cfcas plate] 3] - 1.0}] $stack_y

# Lead cas_diode from the bottom edge to its filter and both replicas
lassign [head_via [lindex $rfcas 1] top] cas_diode_pin y
rect m2 [expr {$cas_diode_pin - 0.2}] 0 [expr {$cas_diode_pin + 0.2}] [expr {$lane_y + 0.35}]
rect m2 [expr {$cas_diode_pin - 0.2}] [expr {$lane_y + 0.05}] [expr {$cas_diode_x + 0.15}] [expr {$lane_y + 0.35}]
rect m2 [expr {$cas_diode_x - 0.15}] [expr {$lane_y + 0.05}] [expr {$cas_diode_x + 0.15}] [expr {[pad_y $rcas b] - 0.1}]
via via2 [expr {$cas_diode_pin - 0.15}] [expr {$lane_y - 0.2}] [expr {$cas_diode_pin + 0.15}] [expr {$lane_y + 0.2}]
via via2 [expr {$wrap_x - 0.15}] [expr {$lane_y - 0.2}] [expr {$wrap_x + 0.15}] [expr {$lane_y + 0.2}]
rect m3 [expr {$wrap_x - 0.2}] [expr {$lane_y - 0.2}] [expr {$cas_diode_pin + 0.2}] [expr {$lane_y + 0.2}]
rect m2 [expr {$wrap_x - 0.15}] [expr {$lane_y - 0.25}] [expr {$wrap_x + 0.15}] [expr {$wrap_y + 0.15}]

# Lead cas_source from the replica to the first level resistor
lassign [head_via [lindex $rcasl_chain 0] top] x y
rect m2 [expr {$cas_source_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$cas_source_x + 0.15}] [expr {$row_y + 0.5}]
rect m2 [expr {$x - 0.15}] [expr {$jog_y - 0.15}] [expr {$cas_source_x + 0.15}] [expr {$jog_y + 0.15}]
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$jog_y + 0.15}]

# Lead cas_lower from the switch to the junction of the level resistors
lassign [dict get [lindex $rcasl_chain $rcas_last] top] - y1 - y2
set y [expr {($y1 + $y2) / 2.0}]
via via1 [expr {$cas_lower_x - 0.13}] [expr {$y - 0.5}] [expr {$cas_lower_x + 0.13}] [expr {$y + 0.5}]
rect m2 [expr {$cas_lower_x - 0.15}] $y [expr {$cas_lower_x + 0.15}] [expr {$row_y - 0.5}]

# Lead hg_buf from the bottom edge to the switch gates
rect m2 [expr {$hg_buf_x - 0.2}] 0 [expr {$hg_buf_x + 0.2}] [pad_y $lcas b]

# Lift cs_d from the cascode's upper plate to the top edge
dict with m3_straps {
    via via3 $x0 [expr {$row_y + 0.45}] $xn [expr {$row_y + $plate_ext - 0.2}]
    rect m4 [expr {$x0 - 0.2}] [expr {$row_y + 0.35}] [expr {$xn + 0.2}] [expr {$row_y + $plate_ext}]
}
rect m4 $cs_d_x1 [expr {$row_y + 0.35}] $cs_d_x2 $block_h

# Drop g2 from the coupling capacitor's top plate to the gate join
set gap_y1 [expr {$row_y + $plate_ext + 0.4}]
set gap_y2 [expr {$gap_y1 + 0.6}]
set g2_x [expr {[lindex [dict get $cc plate] 0] + 0.8}]
rect m4 [expr {$g2_x - 0.45}] $gap_y1 [expr {$g2_x + 0.45}] [expr {[lindex [dict get $cc plate] 1] + 1.0}]
via via3 [expr {$g2_x - 0.35}] $gap_y1 [expr {$g2_x + 0.35}] $gap_y2
via via2 [expr {$g2_x - 0.3}] $gap_y1 [expr {$g2_x + 0.3}] $gap_y2
dict with m2_straps {
    rect m2 $join_x1 [expr {$gap_y1 - 0.05}] [expr {$g2_x + 0.3}] [expr {$gap_y2 + 0.05}]
    rect m2 $join_x1 $join_y2 $join_x2 $gap_y2
}

# Drop vb_cas from the cascode bypass capacitor's top plate to the gate join
dict with m3_straps {
    set x [expr {($join_x1 + $join_x2) / 2.0}]
    rect m4 [expr {$x - 0.45}] $gap_y1 [expr {$x + 0.45}] [expr {[lindex [dict get $ccas plate] 1] + 1.0}]
    via via3 [expr {$x - 0.35}] $gap_y1 [expr {$x + 0.35}] $gap_y2
    via via2 [expr {$x - 0.3}] $gap_y1 [expr {$x + 0.3}] $gap_y2
    rect m2 $join_x1 $join_y2 $join_x2 $gap_y2
}

# Lift cs_in from the coupling capacitor's bottom plate to the top edge
set strip [dict get $cc strip]
rect m4 $cs_in_x1 [lindex $strip 1] [lindex $strip 2] $block_h

# Stack each R_D head up to metal4
foreach placed $rd_placed {
    set vdd_head [head_stack $placed bottom]
    set td_r_head [head_stack $placed top]
}
set rd_x1 [lindex [dict get [lindex $rd_placed 0] bottom] 0]
set rd_x2 [lindex [dict get [lindex $rd_placed end] bottom] 2]

# Feed vdd from the bottom edge to R_D
set vdd_x2 [expr {$rd_x2 - 0.4}]
set vdd_x1 [expr {$vdd_x2 - 3.0}]
rect m4 $rd_x1 [lindex $vdd_head 1] $rd_x2 [lindex $vdd_head 3]
rect m4 $vdd_x1 0 $vdd_x2 [lindex $vdd_head 3]

# Collect td_r from R_D and the bridge capacitor, and lift it to the top edge
rect m4 $rd_x1 [lindex $td_r_head 1] $rd_x2 [lindex $td_r_head 3]
rect m4 $td_r_x1 [lindex $td_r_head 1] $td_r_x2 $block_h
lassign [dict get $cb plate] plate_x1 plate_y1 - plate_y2
rect m4 $td_r_x2 [expr {$plate_y1 + 0.5}] [expr {$plate_x1 + 0.5}] [expr {$plate_y2 - 0.5}]

# Lift fol_g from the bridge capacitor's bottom plate to the top edge
set strip [dict get $cb strip]
rect m4 $fol_x1 [lindex $strip 1] $fol_x2 $block_h
puts "Wiring drawn"

# Count the cuts on the cascode path
lassign [row_cuts $m3_straps $row_y u] drain_mcon drain_via1 drain_via2
set drain_via3 [dict with m3_straps {cuts VIA3 [expr {$x0 - 0.3}] [expr {$row_y + 0.3}] [expr {$xn + 0.3}] [expr {$row_y + $plate_ext}]}]
lassign [row_cuts $m2_straps $row_y l] source_mcon source_via1 source_via2
set pin_via3 [cuts VIA3 $vss_x1 0 $vss_x2 1.2]
set rd_cuts {}
foreach end {bottom top} {
    set counts {}
    foreach layer {MCON VIA1 VIA2 VIA3} {
        set count 0
        foreach placed $rd_placed {
            incr count [cuts $layer {*}[dict get $placed $end]]
        }
        lappend counts $count
    }
    dict set rd_cuts $end $counts
}

# Report the cascode path against the electromigration limits
em_width "vdd feed" $stage_current [expr {$vdd_x2 - $vdd_x1}] met4
foreach end {bottom top} name {"R_D vdd heads" "R_D td_r heads"} {
    foreach count [dict get $rd_cuts $end] layer {mcon via1 via2 via3} {
        em_cuts "$name" $stage_current $count $layer
    }
}
em_width "td_r riser" $stage_current $riser_w met4
em_width "cs_d riser" $stage_current $riser_w met4
em_cuts "M3 drain stack" $stage_current $drain_via3 via3
em_cuts "M3 drain stack" $stage_current $drain_via2 via2
em_cuts "M3 drain columns" $stage_current $drain_via1 via1
em_cuts "M3 drain columns" $stage_current $drain_mcon mcon
em_width "m2d strap" $stage_current [expr {min($strap_x2 - $strap_x1, $plate_ext - 0.2)}] met3
em_cuts "M2 source columns" $stage_current $source_mcon mcon
em_cuts "M2 source columns" $stage_current $source_via1 via1
em_cuts "M2 source stack" $stage_current $source_via2 via2
em_width "vss plate" $stage_current [expr {$m2_plate_x2 - $m2_plate_x1}] met3
em_cuts "vss pin" $stage_current $pin_via3 via3
em_width "vss pin" $stage_current [expr {$vss_x2 - $vss_x1}] met4

# Sum the ground path from M2's source columns to the vss pin edge
# The metal3 run is the gain device's plate down to the filter capacitor,
# then that capacitor's bottom plate, taken at the pin's width, to the pin.
set plate_squares [expr {($row_y - 0.2 - $cf_y2) / ($m2_plate_x2 - $m2_plate_x1) \
    + ($cf_y2 - 0.6) / ($vss_x2 - $vss_x1)}]
set pin_squares [expr {0.6 / ($vss_x2 - $vss_x1)}]
set ground [expr {9.3 / $source_mcon + 4.5 / $source_via1 + 3.41 / $source_via2 \
    + 0.047 * $plate_squares + 3.41 / $pin_via3 + 0.047 * $pin_squares}]
puts [format "ground path vss: %.3f ohm (%d mcon, %d via1, %d via2, %.2f met3 squares, %d via3, %.2f met4 squares)" \
    $ground $source_mcon $source_via1 $source_via2 $plate_squares $pin_via3 $pin_squares]

# Label the ports
set edge [expr {$block_h - 1.0}]
label_pin cs_in m4 $cs_in_x1 $edge $cs_in_x2 $block_h
label_pin cs_d m4 $cs_d_x1 $edge $cs_d_x2 $block_h
label_pin td_r m4 $td_r_x1 $edge $td_r_x2 $block_h
label_pin fol_g m4 $fol_x1 $edge $fol_x2 $block_h
foreach x [list $cs_diode_pin $cas_diode_pin $hg_buf_x] {
    rect m2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $pin_h
}
label_pin cs_diode m2 [expr {$cs_diode_pin - 0.5}] 0 [expr {$cs_diode_pin + 0.5}] $pin_h
label_pin cas_diode m2 [expr {$cas_diode_pin - 0.5}] 0 [expr {$cas_diode_pin + 0.5}] $pin_h
label_pin hg_buf m2 [expr {$hg_buf_x - 0.5}] 0 [expr {$hg_buf_x + 0.5}] $pin_h
label_pin vdd m4 $vdd_x1 0 $vdd_x2 1.2
label_pin vss m4 $vss_x1 0 $vss_x2 1.2

# Check and write
write_block
quit -noprompt
