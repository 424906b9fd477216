# Bias mirror bank

set block mirror_bank

# PMOS mirror: unit fingers w 2 l 1 (instance, drain, units)
set pmos_legs {
    {XMPD    pmos_gate   16}
    {XMPCG   cg_diode     9}
    {XMPCGH  cg_switch    7}
    {XMPCS   cs_diode    43}
    {XMPCSH  cs_switch   43}
    {XMPCAS  cas_diode    3}
    {XMPCASH cas_switch   3}
    {XMPSK   sink_diode  15}
    {XMPSKH  sink_switch 65}
    {XMPFOL  fol_diode    4}
    {XMPFOLH fol_switch   2}
}

# NMOS input pair: unit fingers w 2 l 4, gates on iref (instance, drain, units)
set input_legs {
    {XMIN iref       4}
    {XMNP pmos_gate 32}
}

# Mode switches, gates on hg_n (instance, fingers, drain, source): pfet w 2 l 0.15
set switches {
    {XMSCG  2 cg_diode   cg_switch}
    {XMSCS  2 cs_diode   cs_switch}
    {XMSCAS 2 cas_diode  cas_switch}
    {XMSSK  5 sink_diode sink_switch}
    {XMSFOL 2 fol_diode  fol_switch}
}

# Mode inverters (instance, device, w, input, output): l 0.15, one finger
set inverters {
    {XMINVP pfet 2 hg   hg_n}
    {XMINVN nfet 1 hg   hg_n}
    {XMBUFP pfet 2 hg_n hg_buf}
    {XMBUFN nfet 1 hg_n hg_buf}
}

# Array shape: rows come in pairs that share their drain tracks
set pmos_rows 4
set input_rows 2
set end_dummies 1

# Routing dimensions (um)
set margin 1.5
set unit_space 0.3
set rail_h 1.0
set main_rail_h 3.0
set bus_gap 0.3
set track_w 0.36
set track_pitch 0.6
set track_gap 0.5
set lane_w 0.34
set well_gap 1.6
set design_current 1.0

source layout/stage_units.tcl

# Local procedures

# Share every leg among the rows, then interleave each row around its center
# Every other row is mirrored, so the rounding of the interleave cancels.
proc spread {legs rows} {
    set counts [dict create]
    set row_total [lrepeat $rows 0]
    foreach leg $legs {
        lassign $leg name net units
        dict set counts $name [lrepeat $rows [expr {$units / $rows}]]
        for {set row 0} {$row < $rows} {incr row} {
            lset row_total $row [expr {[lindex $row_total $row] + $units / $rows}]
        }
    }
    set by_rest [lsort -integer -decreasing -index 1 \
        [lmap leg $legs {list [lindex $leg 0] [expr {[lindex $leg 2] % $rows}]}]]
    foreach item $by_rest {
        lassign $item name rest
        set used {}
        for {set k 0} {$k < $rest} {incr k} {
            set best -1
            for {set row 0} {$row < $rows} {incr row} {
                if {$row in $used} continue
                if {$best < 0 || [lindex $row_total $row] < [lindex $row_total $best]} {
                    set best $row
                }
            }
            lappend used $best
            lset row_total $best [expr {[lindex $row_total $best] + 1}]
            set list [dict get $counts $name]
            lset list $best [expr {[lindex $list $best] + 1}]
            dict set counts $name $list
        }
    }
    set slots [tcl::mathfunc::max {*}$row_total]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set marks {}
        set index 0
        foreach leg $legs {
            lassign $leg name net
            set units [lindex [dict get $counts $name] $row]
            for {set k 0} {$k < $units} {incr k} {
                lappend marks [list [expr {($k + 0.5) * $slots / $units}] $index $net]
            }
            incr index
        }
        set line [lmap mark [lsort -real -index 0 [lsort -integer -index 1 $marks]] {lindex $mark 2}]
        set missing [expr {$slots - [llength $line]}]
        set line [concat [lrepeat [expr {$missing / 2}] {}] $line [lrepeat [expr {$missing - $missing / 2}] {}]]
        if {$row % 2} {
            set line [lreverse $line]
        }
        lappend result $line
    }
    return $result
}

# Report each leg's centroid offset from the middle of its rows, in slots
proc report_centroids {name legs arrangement} {
    foreach leg $legs {
        lassign $leg instance net
        set sum 0.0
        set count 0
        foreach line $arrangement {
            set middle [expr {([llength $line] - 1) / 2.0}]
            set index 0
            foreach slot $line {
                if {$slot eq $net} {
                    set sum [expr {$sum + $index - $middle}]
                    incr count
                }
                incr index
            }
        }
        puts [format "%s: %-8s %3d units, centroid %+.2f slots" $name $instance $count [expr {$sum / $count}]]
    }
}

# Draw a one-finger unit with its gate contact on top, and record its shapes
proc unit_master {name device w l} {
    global units unit_space
    unit $name sky130_fd_pr__${device}_01v8 [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    set diff_layer [expr {$device eq "pfet" ? "pdiff" : "ndiff"}]
    set contact [expr {$device eq "pfet" ? "pdc" : "ndc"}]
    lassign [extent $name $diff_layer] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [extent $name $contact] column_x1 - column_x2 -
    lassign [extent $name pc] pad_x1 pad_y1 pad_x2 pad_y2
    set geo [dict create name $name drain_x [expr {$column_x1 + 0.085}] source_x [expr {$column_x2 - 0.085}] \
        diff_y1 $diff_y1 diff_y2 $diff_y2 diff_x1 $diff_x1 diff_x2 $diff_x2 \
        pad_x1 [expr {$pad_x1 - 0.06}] pad_x2 [expr {$pad_x2 + 0.06}] \
        pad_y1 [expr {$pad_y1 - 0.03}] pad_y2 [expr {$pad_y2 + 0.03}] \
        pitch [expr {ceil(($diff_x2 - $diff_x1 + $unit_space) * 100.0 - 0.001) / 100.0}]]
    dict set units $name [dict create bbox [cell_box $name]]
    return $geo
}

# Paint a rail in metal1 and metal2, with a substrate or well tap along it
proc rail {x1 y1 x2 y2 {tap ""}} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    via via1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    if {$tap eq ""} {
        return
    }
    set center [expr {($y1 + $y2) / 2.0}]
    set tap_x1 [expr {$x1 + 1.3}]
    set tap_x2 [expr {$x2 - 1.3}]
    set contact [expr {$tap eq "n" ? "nsc" : "psc"}]
    set diff [expr {$tap eq "n" ? "nsd" : "psd"}]
    rect $diff [expr {$tap_x1 - 0.12}] [expr {$center - 0.2}] [expr {$tap_x2 + 0.12}] [expr {$center + 0.2}]
    rect $contact $tap_x1 [expr {$center - 0.085}] $tap_x2 [expr {$center + 0.085}]
    rect li [expr {$tap_x1 - 0.08}] [expr {$center - 0.085}] [expr {$tap_x2 + 0.08}] [expr {$center + 0.085}]
    rect mcon $tap_x1 [expr {$center - 0.085}] $tap_x2 [expr {$center + 0.085}]
}

# Place one row of unit fingers and wire it
# The gate contacts face the rail (side 1 up, -1 down): sources climb to the
# rail in metal2 over the gate bus, and drains run the other way to their
# tracks. The lower row of a pair is turned by 180 degrees, so its drain
# columns do not line up with those of the upper row across the tracks.
# Dummies tie every terminal to the rail.
proc unit_row {geo line x_first origin_y side tracks rail_edge} {
    set name [dict get $geo name]
    set pitch [dict get $geo pitch]
    dict with geo {}
    set far_edge $diff_y1
    set near $diff_y2
    set active {}
    set index 0
    foreach net $line {
        set x [expr {$x_first + $index * $pitch}]
        box values 0 0 0 0
        if {$side > 0} {
            getcell $name child 0 0 parent [um $x] [um $origin_y]
        } else {
            getcell $name 180 child 0 0 parent [um $x] [um $origin_y]
        }
        set to_rail [list [expr {$x + $side * $source_x}]]
        if {$net eq ""} {
            lappend to_rail [expr {$x + $side * $drain_x}]
            set pad_near [expr {$origin_y + $side * $pad_y1}]
            rect m1 [expr {$x + $pad_x1}] [expr {min($pad_near, $rail_edge + $side * 0.1)}] \
                [expr {$x + $pad_x2}] [expr {max($pad_near, $rail_edge + $side * 0.1)}]
        } else {
            set track [dict get $tracks $net]
            set column [expr {$x + $side * $drain_x}]
            set end [expr {$origin_y + $side * ($far_edge + 0.05)}]
            rect m1 [expr {$column - 0.115}] [expr {min($end, $track - 0.18)}] \
                [expr {$column + 0.115}] [expr {max($end, $track + 0.18)}]
            via via1 [expr {$column - 0.13}] [expr {$track - 0.13}] [expr {$column + 0.13}] [expr {$track + 0.13}]
            lappend active $x
        }
        foreach column $to_rail {
            set y1 [expr {$origin_y + $side * ($near - 0.85)}]
            set y2 [expr {$origin_y + $side * ($near - 0.1)}]
            via via1 [expr {$column - 0.13}] [expr {min($y1, $y2)}] [expr {$column + 0.13}] [expr {max($y1, $y2)}]
            set y3 [expr {$rail_edge + $side * 0.5}]
            rect m2 [expr {$column - 0.13}] [expr {min($y1, $y3)}] [expr {$column + 0.13}] [expr {max($y1, $y3)}]
        }
        incr index
    }
    set bus_y1 [expr {$origin_y + $side * $pad_y1}]
    set bus_y2 [expr {$origin_y + $side * $pad_y2}]
    rect m1 [expr {[lindex $active 0] + $pad_x1}] [expr {min($bus_y1, $bus_y2)}] \
        [expr {[lindex $active end] + $pad_x2}] [expr {max($bus_y1, $bus_y2)}]
    return [expr {($bus_y1 + $bus_y2) / 2.0}]
}

# Stack a pair of rows around shared drain tracks, from the rail below up
# Returns the top of the pair's upper rail, its buses and its track centers.
proc unit_pair {geo lines nets x_first rail_y tap} {
    global rail_h bus_gap track_w track_pitch track_gap block_w
    dict with geo {}
    rail 0 $rail_y $block_w [expr {$rail_y + $rail_h}] $tap
    set low_edge [expr {$rail_y + $rail_h}]
    set low_origin [expr {$low_edge + $bus_gap + $pad_y2}]
    set first_track [expr {$low_origin - $diff_y1 + $track_gap + $track_w / 2.0}]
    set tracks [dict create]
    set t 0
    foreach net $nets {
        set y [expr {$first_track + $t * $track_pitch}]
        dict set tracks $net $y
        incr t
    }
    set last_track [expr {$first_track + ($t - 1) * $track_pitch}]
    set high_origin [expr {$last_track + $track_w / 2.0 + $track_gap - $diff_y1}]
    set high_edge [expr {$high_origin + $pad_y2 + $bus_gap}]
    set row_x1 [expr {$x_first + $diff_x1}]
    set row_x2 [expr {$x_first + ([llength [lindex $lines 0]] - 1) * $pitch + $diff_x2}]
    dict for {net y} $tracks {
        rect m2 $row_x1 [expr {$y - $track_w / 2.0}] $row_x2 [expr {$y + $track_w / 2.0}]
    }
    set buses [list [unit_row $geo [lindex $lines 0] $x_first $low_origin -1 $tracks $low_edge]]
    lappend buses [unit_row $geo [lindex $lines 1] $x_first $high_origin 1 $tracks $high_edge]
    rail 0 $high_edge $block_w [expr {$high_edge + $rail_h}] $tap
    return [dict create top [expr {$high_edge + $rail_h}] buses $buses tracks $tracks \
        rails [list $rail_y $high_edge] x1 $row_x1 x2 $row_x2]
}

# Run a metal3 lane, and drop vias to metal2 or to a metal1 bus along it
proc lane {x y1 y2} {
    global lane_w
    rect m3 [expr {$x - $lane_w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $lane_w / 2.0}] [expr {max($y1, $y2)}]
}

proc lane_via {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc bus_tap {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lane_via $x $y
}

# Draw a mode switch: a short pfet row with its gate contacts on top
# The finger pitch is stretched (min_effl) so that every finger takes a
# contact on the same end. Even columns are the drain, odd ones the source.
proc switch_unit {name nf} {
    global units
    unit $name sky130_fd_pr__pfet_01v8 [list w 2 l 0.15 nf $nf guard 0 topc 1 botc 0 \
        min_effl 0.245 min_allc 0]
    lassign [extent $name pdc] column_x1 - column_x2 -
    dict set units $name [dict create bbox [cell_box $name]]
    set first [expr {$column_x1 + 0.085}]
    return [dict create name $name nf $nf first $first \
        pitch [expr {($column_x2 - 0.085 - $first) / $nf}] width [expr {$column_x2 - $column_x1 + 0.6}]]
}

# Pad each row with its dummies
proc with_dummies {arrangement} {
    global end_dummies
    return [lmap line $arrangement {concat [lrepeat $end_dummies {}] $line [lrepeat $end_dummies {}]}]
}

# Via an inverter's drain column to metal2
proc drain_via {x y1 y2} {
    via via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Pick a lane slot: the unit center nearest the middle, clear of the other lanes
proc clear_slot {first pitch slots taken} {
    set best ""
    for {set k 0} {$k < $slots} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set ok 1
        foreach other $taken {
            if {abs($x - $other) < 1.4} { set ok 0 }
        }
        if {$ok && ($best eq "" || abs($k - $slots / 2.0) < abs($best - $slots / 2.0))} {
            set best $k
        }
    }
    return [expr {$first + $best * $pitch}]
}

# Space the rail ties about 8 um apart, clear of the lanes
proc tie_xs {x1 x2 taken} {
    set xs {}
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.5}]} {
        set ok 1
        foreach other [concat $taken $xs] {
            if {abs($x - $other) < 8.0 && $other in $xs} { set ok 0 }
            if {abs($x - $other) < 1.4} { set ok 0 }
        }
        if {$ok} { lappend xs $x }
    }
    return $xs
}

# Tie rails to a metal4 rail with a metal3 tie
proc rail_tie {x rails main_y1 main_y2} {
    set y1 [expr {[lindex $rails 0] + 0.5}]
    set y2 [expr {[lindex $rails end] + 0.5}]
    rect m3 [expr {$x - 0.6}] [expr {$y1 - 0.4}] [expr {$x + 0.6}] [expr {$y2 + 0.4}]
    foreach rail $rails {
        via via2 [expr {$x - 0.5}] [expr {$rail + 0.2}] [expr {$x + 0.5}] [expr {$rail + 0.8}]
    }
    via via3 [expr {$x - 0.5}] [expr {$main_y1 + 0.2}] [expr {$x + 0.5}] [expr {$main_y2 - 0.2}]
}

# Label a port and give it its use and class
set port_kind {vdd {power inout} vss {ground inout} hg {signal input} iref {signal input}}
proc port_pin {name layer x1 y1 x2 y2} {
    global port_kind
    if {$layer eq "m2"} { rect m2 $x1 $y1 $x2 $y2 }
    label_pin $name $layer $x1 $y1 $x2 $y2
    set kind {signal output}
    if {[dict exists $port_kind $name]} { set kind [dict get $port_kind $name] }
    port use [lindex $kind 0]
    port class [lindex $kind 1]
}

# Draw the unit masters
set pmos_unit [unit_master ${block}_punit pfet 2 1]
set input_unit [unit_master ${block}_nunit nfet 2 4]
set inverter_units [dict create]
foreach item $inverters {
    lassign $item instance device w
    if {![dict exists $inverter_units $device]} {
        dict set inverter_units $device [unit_master ${block}_[string index $device 0]inv $device $w 0.15]
    }
}
set switch_units [dict create]
foreach item $switches {
    lassign $item instance fingers
    dict set switch_units $instance [switch_unit ${block}_[string tolower $instance] $fingers]
}
puts "mirror_bank: masters drawn"

# Arrange the matched rows with dummies at both ends
set pmos_lines [with_dummies [spread $pmos_legs $pmos_rows]]
set input_lines [with_dummies [spread $input_legs $input_rows]]
report_centroids pmos $pmos_legs $pmos_lines
report_centroids input $input_legs $input_lines
set pmos_nets [lsort -unique [lmap leg $pmos_legs {lindex $leg 1}]]
set input_nets [lsort -unique [lmap leg $input_legs {lindex $leg 1}]]

# Work out the columns: the vss strap and the hg lane on the left, the vdd strap on the right
set vss_strap_x1 0.3
set vss_strap_x2 1.5
set hg_x 2.2
set array_x1 3.2
set pmos_slots [llength [lindex $pmos_lines 0]]
set input_slots [llength [lindex $input_lines 0]]
set pmos_span [expr {($pmos_slots - 1) * [dict get $pmos_unit pitch] \
    + [dict get $pmos_unit diff_x2] - [dict get $pmos_unit diff_x1]}]
set input_span [expr {($input_slots - 1) * [dict get $input_unit pitch] \
    + [dict get $input_unit diff_x2] - [dict get $input_unit diff_x1]}]
set block_w [grid [expr {$array_x1 + max($pmos_span, $input_span) + 2.0 + $margin}]]
set vdd_strap_x2 [expr {$block_w - 0.3}]
set vdd_strap_x1 [expr {$vdd_strap_x2 - 1.2}]
set pmos_first [expr {$array_x1 - [dict get $pmos_unit diff_x1]}]
set input_first [grid [expr {($block_w - $input_span) / 2.0 - [dict get $input_unit diff_x1]}]]

load $block -silent

# Draw the input pair
set input_rail_y 1.4
set input_pair [unit_pair $input_unit $input_lines $input_nets $input_first $input_rail_y p]

# Draw the PMOS pairs
set pmos_pairs {}
set y [expr {[dict get $input_pair top] + $well_gap}]
set pmos_rail_y $y
for {set k 0} {$k < $pmos_rows} {incr k 2} {
    set pair [unit_pair $pmos_unit [lrange $pmos_lines $k [expr {$k + 1}]] $pmos_nets $pmos_first $y n]
    lappend pmos_pairs $pair
    set y [expr {[dict get $pair top] - $rail_h}]
}
set pmos_top [expr {$y + $rail_h}]
puts "mirror_bank: arrays drawn"

# Work out the logic rows above the PMOS array
# The switches and the inverter pfets share one row in the well; the
# inverter nfets hang above it, gate to gate, under a vss tap.
set pinv [dict get $inverter_units pfet]
set ninv [dict get $inverter_units nfet]
set logic_y [expr {$pmos_top + 0.5 - [dict get $pinv diff_y1]}]
set pad_top [expr {$logic_y + [dict get $pinv pad_y2]}]
set hg_n_y [expr {$pad_top + 0.35 + $track_w / 2.0}]
set tap_y [expr {$hg_n_y + $track_w / 2.0 + 0.55}]
set ninv_y [expr {$tap_y + 0.45 + [dict get $ninv pad_y2]}]
set ninv_top [expr {$ninv_y - [dict get $ninv diff_y1]}]
set vss_tap_y [expr {$ninv_top + 0.6}]
set block_h [grid [expr {$vss_tap_y + 1.7}]]
set well_top [expr {$logic_y + [dict get $pinv diff_y2] + 0.6}]

# Place the inverters: pfet in the well, nfet above, gates joined
set lane_xs [dict create]
set x_inv [expr {$hg_x + 1.9}]
set x_buf [expr {$x_inv + 2.4}]
foreach x [list $x_inv $x_buf] {
    box values 0 0 0 0
    getcell [dict get $pinv name] child 0 0 parent [um $x] [um $logic_y]
    box values 0 0 0 0
    getcell [dict get $ninv name] v child 0 0 parent [um $x] [um $ninv_y]
    rect m1 [expr {$x - 0.145}] [expr {$pad_top - 0.1}] [expr {$x + 0.145}] [expr {$ninv_y - [dict get $ninv pad_y2] + 0.1}]
    set source [expr {$x + [dict get $pinv source_x]}]
    rect m1 [expr {$source - 0.115}] [expr {$pmos_top - 0.1}] [expr {$source + 0.115}] [expr {$logic_y + [dict get $pinv diff_y1] + 0.1}]
    rect m1 [expr {$source - 0.115}] [expr {$ninv_top - 0.1}] [expr {$source + 0.115}] $vss_tap_y
}
set drain_low [expr {$logic_y + [dict get $pinv diff_y2] - 0.5}]
set drain_high [expr {$ninv_y - [dict get $ninv diff_y2] + 0.1}]

# Join the first inverter's drains on metal2 (hg_n), and take hg in on its gate
set x [expr {$x_inv + [dict get $pinv drain_x]}]
drain_via $x $drain_low [expr {$drain_low + 0.4}]
drain_via $x $drain_high [expr {$drain_high + 0.4}]
rect m2 [expr {$x - 0.13}] $drain_low [expr {$x + 0.13}] [expr {$drain_high + 0.4}]
set hg_tap_x [expr {$x_inv - 0.65}]
rect m1 [expr {$hg_tap_x - 0.2}] [expr {$tap_y - 0.15}] [expr {$x_inv + 0.1}] [expr {$tap_y + 0.15}]
bus_tap $hg_tap_x $tap_y
lane $hg_x 0.3 [expr {$tap_y + 0.17}]
rect m3 $hg_x [expr {$tap_y - 0.17}] $hg_tap_x [expr {$tap_y + 0.17}]
lane_via $hg_x 0.5

# Join the buffer's drains on metal3 (hg_buf) and lift it to the top edge
set hg_buf_x [expr {$x_buf + [dict get $pinv drain_x]}]
foreach y [list $drain_low $drain_high] {
    drain_via $hg_buf_x $y [expr {$y + 0.4}]
    via via2 [expr {$hg_buf_x - 0.14}] $y [expr {$hg_buf_x + 0.14}] [expr {$y + 0.4}]
}
lane $hg_buf_x $drain_low $block_h
dict set lane_xs hg_buf $hg_buf_x

# Draw the vss tap over the inverter nfets
set tap_x2 [expr {$x_buf + 1.5}]
rect m1 $vss_strap_x1 [expr {$vss_tap_y - 0.25}] $tap_x2 [expr {$vss_tap_y + 0.25}]
rect psd 1.18 [expr {$vss_tap_y - 0.2}] [expr {$tap_x2 - 0.18}] [expr {$vss_tap_y + 0.2}]
rect psc 1.3 [expr {$vss_tap_y - 0.085}] [expr {$tap_x2 - 0.3}] [expr {$vss_tap_y + 0.085}]
rect li 1.22 [expr {$vss_tap_y - 0.085}] [expr {$tap_x2 - 0.22}] [expr {$vss_tap_y + 0.085}]
rect mcon 1.3 [expr {$vss_tap_y - 0.085}] [expr {$tap_x2 - 0.3}] [expr {$vss_tap_y + 0.085}]

# Place the switches evenly along the rest of the row
set switch_x1 [expr {$x_buf + 3.0}]
set switch_x2 [expr {$block_w - 3.5}]
set count [llength $switches]
set step [expr {($switch_x2 - $switch_x1) / $count}]
set gate_x_last 0
set index 0
foreach item $switches {
    lassign $item instance fingers drain source
    set unit [dict get $switch_units $instance]
    set x [grid [expr {$switch_x1 + ($index + 0.5) * $step}]]
    box values 0 0 0 0
    getcell [dict get $unit name] child 0 0 parent [um $x] [um $logic_y]
    set pitch [dict get $unit pitch]
    set first [expr {$x + [dict get $unit first]}]
    set last [expr {$first + $fingers * $pitch}]
    set center [expr {$logic_y + ([dict get $pinv diff_y1] + [dict get $pinv diff_y2]) / 2.0}]

    # Collect drains (even columns) above the middle and sources below it
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            via via1 [expr {$column - 0.13}] [expr {$center + 0.15}] [expr {$column + 0.13}] [expr {$center + 0.85}]
        } else {
            via via1 [expr {$column - 0.13}] [expr {$center - 0.85}] [expr {$column + 0.13}] [expr {$center - 0.15}]
        }
    }
    set last_drain [expr {$first + 2 * ($fingers / 2) * $pitch}]
    set last_source [expr {$first + (2 * (($fingers - 1) / 2) + 1) * $pitch}]
    rect m2 [expr {$first - 0.6}] [expr {$center + 0.1}] [expr {$last_drain + 0.13}] [expr {$center + 0.9}]
    rect m2 [expr {$first + $pitch - 0.13}] [expr {$center - 0.9}] [expr {$last + 0.6}] [expr {$center - 0.1}]
    set drain_x [expr {$first - 0.45}]
    set source_x [expr {$last + 0.45}]
    lane_via $drain_x [expr {$center + 0.5}]
    lane_via $source_x [expr {$center - 0.5}]
    dict set lane_xs $drain $drain_x
    dict set lane_xs $source $source_x
    lane $drain_x [expr {$center + 0.5}] $block_h
    dict set lane_tops $source [expr {$center - 0.5}]
    dict set lane_tops $drain [expr {$center + 0.5}]

    # Join the gates and take them to the hg_n track
    set pad_y [expr {$logic_y + ([dict get $pinv pad_y1] + [dict get $pinv pad_y2]) / 2.0}]
    rect m1 [expr {$first + 0.5 * $pitch - 0.145}] [expr {$pad_y - 0.115}] \
        [expr {$first + ($fingers - 0.5) * $pitch + 0.145}] [expr {$pad_y + 0.115}]
    set gate_x [expr {$first + (($fingers - 1) / 2 + 0.5) * $pitch}]
    via via1 [expr {$gate_x - 0.13}] [expr {$pad_y - 0.13}] [expr {$gate_x + 0.13}] [expr {$pad_y + 0.13}]
    rect m2 [expr {$gate_x - 0.13}] $pad_y [expr {$gate_x + 0.13}] $hg_n_y
    set gate_x_last $gate_x
    incr index
}

# Run the hg_n track from the first inverter to the last switch
set x [expr {$x_inv + [dict get $pinv drain_x]}]
rect m2 [expr {$x - 0.13}] [expr {$hg_n_y - $track_w / 2.0}] [expr {$gate_x_last + 0.13}] [expr {$hg_n_y + $track_w / 2.0}]
via via1 [expr {$x_buf - 0.13}] [expr {$hg_n_y - 0.13}] [expr {$x_buf + 0.13}] [expr {$hg_n_y + 0.13}]
puts "mirror_bank: logic drawn"

# Run the leg lanes from the switches down to their tracks in every pair
set lowest_pair [lindex $pmos_pairs 0]
foreach item $switches {
    lassign $item instance fingers drain source
    foreach net [list $drain $source] {
        set x [dict get $lane_xs $net]
        lane $x [dict get $lowest_pair tracks $net] [dict get $lane_tops $net]
        foreach pair $pmos_pairs {
            lane_via $x [dict get $pair tracks $net]
        }
    }
}

# Tie the PMOS gate buses, the master's drain tracks and the input pair's drains on one lane
set taken [concat [dict values $lane_xs] [list $hg_x]]
set pmos_gate_x [clear_slot $pmos_first [dict get $pmos_unit pitch] [expr {$pmos_slots - 2}] $taken]
lappend taken $pmos_gate_x
set top_bus [lindex [dict get [lindex $pmos_pairs end] buses] end]
lane $pmos_gate_x [dict get $input_pair tracks pmos_gate] $top_bus
lane_via $pmos_gate_x [dict get $input_pair tracks pmos_gate]
foreach pair $pmos_pairs {
    lane_via $pmos_gate_x [dict get $pair tracks pmos_gate]
    foreach bus [dict get $pair buses] { bus_tap $pmos_gate_x $bus }
}

# Bring iref in from the bottom edge to the input pair's gates and diode drains
set iref_x [clear_slot $input_first [dict get $input_unit pitch] [expr {$input_slots - 2}] $taken]
lappend taken $iref_x
lane $iref_x 0.3 [lindex [dict get $input_pair buses] end]
lane_via $iref_x 0.5
lane_via $iref_x [dict get $input_pair tracks iref]
foreach bus [dict get $input_pair buses] { bus_tap $iref_x $bus }

# Draw the vss rail over the input pair and tie it down
set input_rails [dict get $input_pair rails]
set vss_y1 $input_rail_y
set vss_y2 [expr {[lindex $input_rails end] + $rail_h}]
rect m4 0 $vss_y1 $block_w $vss_y2
set vss_ties [tie_xs [expr {$array_x1 + 0.5}] [expr {$block_w - 3.0}] $taken]
foreach x $vss_ties { rail_tie $x $input_rails $vss_y1 $vss_y2 }

# Draw the vdd rail over the middle PMOS rail and tie the PMOS rails to it
set pmos_rails [lsort -unique -real [concat {*}[lmap pair $pmos_pairs {dict get $pair rails}]]]
set vdd_y1 [expr {[lindex $pmos_rails 1] + $rail_h / 2.0 - $main_rail_h / 2.0}]
set vdd_y2 [expr {$vdd_y1 + $main_rail_h}]
rect m4 0 $vdd_y1 $block_w $vdd_y2
set vdd_ties [tie_xs [expr {$array_x1 + 0.5}] [expr {$block_w - 3.0}] $taken]
foreach x $vdd_ties { rail_tie $x $pmos_rails $vdd_y1 $vdd_y2 }
rail_tie [expr {($vdd_strap_x1 + $vdd_strap_x2) / 2.0}] $pmos_rails $vdd_y1 $vdd_y2

# Run the vss strap up the left edge to the inverter tap
set strap_x [expr {($vss_strap_x1 + $vss_strap_x2) / 2.0}]
rail_tie $strap_x $input_rails $vss_y1 $vss_y2
rect m3 $vss_strap_x1 $input_rail_y $vss_strap_x2 [expr {$vss_tap_y + 0.25}]
via via1 [expr {$strap_x - 0.3}] [expr {$vss_tap_y - 0.15}] [expr {$strap_x + 0.3}] [expr {$vss_tap_y + 0.15}]
via via2 [expr {$strap_x - 0.3}] [expr {$vss_tap_y - 0.15}] [expr {$strap_x + 0.3}] [expr {$vss_tap_y + 0.15}]

# Draw the well over the PMOS array and the logic pfets
rect nwell 0.6 [expr {[lindex $pmos_rails 0] - 0.4}] [expr {$block_w - 0.6}] $well_top
puts "mirror_bank: lanes and rails drawn"

# Report the supply rails against the electromigration limits
foreach net {vdd vss} rails [list $pmos_rails $input_rails] y1 [list $vdd_y1 $vss_y1] y2 [list $vdd_y2 $vss_y2] {
    em_width "$net rail" $design_current [expr {$y2 - $y1}] met4
    em_cuts "$net ties" $design_current [cuts VIA3 0 $y1 $block_w $y2] via3
    set fewest ""
    foreach rail $rails {
        set count [cuts VIA2 0 $rail $block_w [expr {$rail + $rail_h}]]
        if {$fewest eq "" || $count < $fewest} { set fewest $count }
    }
    em_cuts "$net ties, one row rail" $design_current $fewest via2
    em_width "$net row rail" $design_current $rail_h met2
}

# Sum the ground path from the input pair's farthest source to the vss rail's nearer edge
# The source climbs its metal2 stub to its row rail (metal1 and metal2 in
# parallel), runs along it to the nearest tie and rises to the vss rail.
set ties [concat [list $strap_x] $vss_ties]
set pitch [dict get $input_unit pitch]
set source_dx [dict get $input_unit source_x]
set run 0
for {set k 0} {$k < $input_slots} {incr k} {
    foreach side {1 -1} {
        set x [expr {$input_first + $k * $pitch + $side * $source_dx}]
        set nearest [tcl::mathfunc::min {*}[lmap tie $ties {expr {abs($tie - $x)}}]]
        set run [expr {max($run, $nearest)}]
    }
}
set edge_run 0
foreach x $ties { set edge_run [expr {max($edge_run, min($x, $block_w - $x))}] }
set stub_squares [expr {1.0 / 0.26}]
set rail_squares [expr {$run / $rail_h / 2.0}]
set x [expr {$input_first + $pitch - $source_dx}]
set low_track [tcl::mathfunc::min {*}[dict values [dict get $input_pair tracks]]]
set source_via1 [cuts VIA1 [expr {$x - 0.2}] [expr {$input_rail_y + $rail_h}] [expr {$x + 0.2}] [expr {$low_track - 0.4}]]
set tie_via2 [cuts VIA2 [expr {$strap_x - 0.7}] [lindex $input_rails end] [expr {$strap_x + 0.7}] [expr {[lindex $input_rails end] + $rail_h}]]
set tie_via3 [cuts VIA3 [expr {$strap_x - 0.7}] $vss_y1 [expr {$strap_x + 0.7}] $vss_y2]
set edge_squares [expr {$edge_run / ($vss_y2 - $vss_y1)}]
set ground [expr {4.5 / $source_via1 + 0.125 * ($stub_squares + $rail_squares) + 3.41 / $tie_via2 \
    + 3.41 / $tie_via3 + 0.047 * $edge_squares}]
puts [format "ground path vss: %.2f ohm (%d via1, %.1f met2 and %.1f rail squares, %d via2, %d via3, %.1f met4 squares)" \
    $ground $source_via1 $stub_squares $rail_squares $tie_via2 $tie_via3 $edge_squares]

# Label the ports
port_pin iref m2 [expr {$iref_x - 0.5}] 0 [expr {$iref_x + 0.5}] 1.0
port_pin hg m2 [expr {$hg_x - 0.5}] 0 [expr {$hg_x + 0.5}] 1.0
foreach net {cg_diode cs_diode cas_diode hg_buf sink_diode fol_diode} {
    set x [dict get $lane_xs $net]
    lane_via $x [expr {$block_h - 0.5}]
    port_pin $net m2 [expr {$x - 0.5}] [expr {$block_h - 1.0}] [expr {$x + 0.5}] $block_h
}
port_pin vdd m4 0 $vdd_y1 $block_w $vdd_y2
port_pin vss m4 0 $vss_y1 $block_w $vss_y2

# Check and write
write_block
quit -noprompt
