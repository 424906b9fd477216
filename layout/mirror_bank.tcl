# Bias mirror bank

# PMOS mirror: unit size and legs (instance, drain net, units)
set pmos_w 2
set pmos_l 1
set pmos_legs {
    {XMPD    pmos_gate   16}
    {XMPCG   cg_diode     8}
    {XMPCGH  cg_switch    5}
    {XMPCS   cs_diode    43}
    {XMPCSH  cs_switch   43}
    {XMPCAS  cas_diode    3}
    {XMPCASH cas_switch   3}
    {XMPSK   sink_diode  15}
    {XMPSKH  sink_switch 65}
    {XMPFOL  fol_diode    4}
    {XMPFOLH fol_switch   2}
}
set pmos_rows 2
set pmos_end_dummies 1

# Reference input pair: unit size and legs
set input_w 2
set input_l 4
set input_legs {
    {XMIN iref       4}
    {XMNP pmos_gate 32}
}
set input_rows 2
set input_end_dummies 1

# Switch and inverter pfets (instance, w, l, fingers, drain, gate, source)
set pfet_row {
    {XMINVP 2 0.15 1 hg_n       hg   vdd}
    {XMBUFP 2 0.15 1 hg_buf     hg_n vdd}
    {XMSCG  2 0.15 2 cg_diode   hg_n cg_switch}
    {XMSCS  2 0.15 2 cs_diode   hg_n cs_switch}
    {XMSCAS 2 0.15 2 cas_diode  hg_n cas_switch}
    {XMSSK  2 0.15 5 sink_diode hg_n sink_switch}
    {XMSFOL 2 0.15 2 fol_diode  hg_n fol_switch}
}

# Replica and level nfets in groups, each led by its dummy count per end
set nfet_groups {
    {0 {XMINVN 1 0.15 1 hg_n       hg         vss}
       {XMBUFN 1 0.15 1 hg_buf     hg_n       vss}}
    {1 {XMRCG  2 0.15 2 cg_diode   cg_diode   cg_source}}
    {1 {XMCCS  2 0.15 2 cs_diode   cas_diode  cs_drain}
       {XMRCS  2 0.15 2 cs_drain   cs_diode   vss}}
    {1 {XMRCAS 2 0.15 1 cas_diode  cas_diode  cas_source}}
    {0 {XMLCAS 2 0.15 5 cas_lower  hg_buf     vss}}
    {1 {XMRSK  2 0.5  4 sink_diode sink_diode vss}}
    {1 {XMRFOL 2 0.15 1 fol_diode  fol_diode  fol_source}}
    {0 {XMLFOL 2 0.15 5 fol_lower  hg_buf     vss}}
}

# Level resistors (instance, model, l, first and second terminal)
set level_resistors {
    {XRSCG  2p85 7.64 cg_source  vss}
    {XRCAS  0p69 100  cas_source cas_lower}
    {XRCASL 0p69 100  cas_lower  vss}
    {XRFOL  0p69 130  fol_source fol_lower}
    {XRFOLL 0p69 25.7 fol_lower  vss}
}

# RC filters (resistor, model, l, input net, output port, capacitor, MIM units)
set filters {
    {XRFCG  0p69 40 cg_diode   vbn_cg  XCFCG  1}
    {XRFCS  0p69 40 cs_diode   vbn_cs  XCFCS  1}
    {XRFCAS 0p69 40 cas_diode  vb_cas  XCFCAS 1}
    {XRFSK  0p69 40 sink_diode vbn_fol XCFSK  1}
    {XRFFOL 0p69 40 fol_diode  vb_fol  XCFFOL 1}
}
set mim_w 30
set mim_l 30

# Routing dimensions (um)
set edge_w 1.5
set tie_w 1.2
set main_rail_h 3.0
set row_rail_h 1.0
set track_w 0.38
set track_pitch 0.7
set lane_w 0.33
set lane_pitch 0.7
set stub_w 0.3
set stub_pitch 0.44
set unit_space 0.3
set macro_gap 0.45
set band_gap 1.2
set res_row_gap 0.9
set res_stagger 1.4
set cap_space 1.5
set cap_gap 2.0
set cap_clear 1.6
set tab_w 6.0

set out_dir build/layout
set parts_dir $out_dir/mirror_bank_parts
file delete -force $parts_dir
file mkdir $parts_dir
addpath $parts_dir
snap internal
set scale [cif scale out]

# Convert and paint, in um
proc u {x} {
    return [expr {int(round($x / $::scale))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# Paint a via with its landing pads, long axis v or h
proc via {level x y {along v}} {
    set table {
        1 {via1 0.26 m1 {0.26 0.36} m2 {0.26 0.36}}
        2 {via2 0.28 m2 {0.28 0.37} m3 {0.33 0.33}}
        3 {via3 0.32 m3 {0.32 0.38} m4 {0.33 0.33}}
    }
    lassign [dict get $table $level] cut size lower lower_pad upper upper_pad
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad] {
        lassign $pad across length
        if {$along eq "v"} {
            set half_x [expr {$across / 2.0}]
            set half_y [expr {$length / 2.0}]
        } else {
            set half_x [expr {$length / 2.0}]
            set half_y [expr {$across / 2.0}]
        }
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via_stack {from to x y {along v}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $along
    }
}

# Read back the rectangles of a saved cell by layer
proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    set chan [open $path]
    while {[gets $chan line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * $::scale}] [expr {$y0 * $::scale}] \
                [expr {$x1 * $::scale}] [expr {$y1 * $::scale}]]
        }
    }
    close $chan
    return $rects
}

proc union_bbox {rects} {
    set bbox {}
    foreach rect $rects {
        if {$bbox eq {}} {
            set bbox $rect
            continue
        }
        lassign $bbox x0 y0 x1 y1
        lassign $rect a0 b0 a1 b1
        set bbox [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] \
            [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
    }
    return $bbox
}

proc all_rects {rects} {
    set all {}
    dict for {layer list} $rects {
        if {$layer ni {checkpaint properties nwell}} {
            lappend all {*}$list
        }
    }
    return $all
}

# Draw a generator device alone in its cell and read back its geometry
proc mos_master {name type w l nf pads} {
    load $name
    box values 0 0 0 0
    set device sky130_fd_pr__${type}_01v8
    set top [expr {$pads eq "top"}]
    set params [dict merge [sky130::${device}_defaults] [list w $w l $l nf $nf m 1 \
        guard 0 topc $top botc [expr {1 - $top}] min_allc 0]]
    sky130::${device}_draw $params
    cellname filepath $name $::parts_dir
    save
    set rects [mag_rects $::parts_dir/$name.mag]
    set diff [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
    set gate [expr {$type eq "pfet" ? "pmos" : "nmos"}]
    set columns {}
    foreach rect [lsort -real -index 0 [dict get $rects $diff]] {
        lappend columns [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
    }
    set pad_list [lsort -real -index 0 [dict get $rects polycont]]
    lassign [lindex [dict get $rects $gate] 0] - y0 - y1
    return [dict create columns $columns pads $pad_list diff_y0 $y0 diff_y1 $y1 \
        bbox [union_bbox [all_rects $rects]] type $type]
}

# Join every gate contact of a device with poly, li and metal1 bars.
# The contacts of short fingers sit too close for their own spacing rules, so
# they are merged into one bar each.
proc gate_bars {geo x_left} {
    set pads [dict get $geo pads]
    set first [lindex $pads 0]
    set last [lindex $pads end]
    set pad_y0 [lindex $first 1]
    set pad_y1 [lindex $first 3]
    set centre [expr {($pad_y0 + $pad_y1) / 2.0}]
    if {[llength $pads] > 1} {
        rect poly [expr {[lindex $first 0] - 0.08}] [expr {$pad_y0 - 0.08}] \
            [expr {[lindex $last 2] + 0.08}] [expr {$pad_y1 + 0.08}]
        rect li [expr {[lindex $first 0] - 0.08}] $pad_y0 [expr {[lindex $last 2] + 0.08}] $pad_y1
    }
    set left [expr {min($x_left, [lindex $first 0] - 0.06)}]
    rect m1 $left [expr {$centre - 0.115}] [expr {[lindex $last 2] + 0.06}] [expr {$centre + 0.115}]
    return $centre
}

# Build a strapped device whose pins leave upward as metal1 stubs.
# Its gate contacts face the rail below, and sources on a rail drop to it in metal2.
proc fet_macro {name type w l nf drain gate source} {
    set geo [mos_master $name $type $w $l $nf bottom]
    set columns [dict get $geo columns]
    set dummy [expr {$drain eq ""}]
    set y0 [dict get $geo diff_y0]
    set y1 [dict get $geo diff_y1]
    set first_x [lindex $columns 0]
    set last_x [lindex $columns end]
    set gate_x [expr {$first_x - 0.5}]
    set source_x [expr {$last_x + 0.5}]
    set via_y [expr {($y0 + $y1) / 2.0}]
    set bar_y0 [expr {$y1 + 0.3}]
    set bar_y1 [expr {$bar_y0 + 0.3}]
    set top [expr {$bar_y1 + 0.4}]
    set pins {}

    # Tie the gates
    set pad_centre [gate_bars $geo [expr {$dummy ? 1e9 : $gate_x - 0.15}]]
    set bottom [expr {$pad_centre - 0.115 - 0.3}]
    set rail_y [expr {$bottom - 0.1}]
    if {$dummy} {
        set pads [dict get $geo pads]
        rect m1 [expr {[lindex $pads 0 0] - 0.06}] $rail_y [expr {[lindex $pads end 2] + 0.06}] $pad_centre
    } else {
        rect m1 [expr {$gate_x - 0.15}] [expr {$pad_centre - 0.115}] [expr {$gate_x + 0.15}] $top
        lappend pins [list $gate $gate_x]
    }

    # Tie drains and sources
    set drains {}
    set sources {}
    set index 0
    foreach x $columns {
        if {$index % 2 == 0} {lappend drains $x} else {lappend sources $x}
        incr index
    }
    if {$dummy} {
        set to_rail $columns
        set to_bar {}
    } else {
        set to_bar $drains
        if {$source in {vdd vss}} {set to_rail $sources} else {set to_rail {}}
    }
    foreach x $to_bar {
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.05}] [expr {$x + 0.115}] $bar_y1
    }
    if {$to_bar ne {}} {
        rect m1 [expr {[lindex $to_bar 0] - 0.115}] $bar_y0 [expr {[lindex $to_bar end] + 0.115}] $bar_y1
        rect m1 [expr {$first_x - 0.15}] $bar_y0 [expr {$first_x + 0.15}] $top
        lappend pins [list $drain $first_x]
    }
    set strapped [expr {$dummy ? $columns : $sources}]
    foreach x $strapped {
        via 1 $x $via_y
    }
    foreach x $to_rail {
        rect m2 [expr {$x - 0.15}] $rail_y [expr {$x + 0.15}] [expr {$via_y + 0.18}]
    }
    if {$strapped ne {}} {
        set right [expr {[lindex $strapped end] + 0.13}]
        if {!$dummy && $source ni {vdd vss}} {
            via 1 $source_x $via_y
            rect m1 [expr {$source_x - 0.15}] [expr {$via_y - 0.18}] [expr {$source_x + 0.15}] $top
            set right [expr {$source_x + 0.13}]
            lappend pins [list $source $source_x]
        }
        rect m2 [expr {[lindex $strapped 0] - 0.13}] [expr {$via_y - 0.18}] $right [expr {$via_y + 0.18}]
    }
    select top cell
    set bbox [lmap value [select bbox] {expr {$value * $::scale}}]
    select clear
    return [dict create name $name pins $pins bottom $bottom top $top \
        x0 [lindex $bbox 0] x1 [lindex $bbox 2]]
}

# Share every leg among the rows, then interleave each row around its centre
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
    set by_rest [lsort -integer -decreasing -index 1 [lmap leg $legs {list [lindex $leg 0] [expr {[lindex $leg 2] % $rows}]}]]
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

        # Mirror every other row so that the rounding of the interleave cancels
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

# Claim metal3 lanes and metal1 stubs, and stop if two nets would meet
set lanes {}
set stubs {}
proc claim {list_name pitch net x y0 y1} {
    upvar #0 $list_name list
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    foreach item $list {
        lassign $item other ox oy0 oy1
        if {$other ne $net && abs($ox - $x) < $pitch - 0.001 && $low < $oy1 && $oy0 < $high} {
            error "$net at x $x meets $other at x $ox"
        }
    }
    lappend list [list $net $x $low $high]
}

proc lane {net x y0 y1} {
    claim lanes $::lane_pitch $net $x $y0 $y1
    set half [expr {$::lane_w / 2.0}]
    rect m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc stub {net x y0 y1} {
    claim stubs $::stub_pitch $net $x $y0 $y1
    set half [expr {$::stub_w / 2.0}]
    rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Paint a rail in metal1 and metal2, with a substrate or well tap along it
proc rail {x0 y0 x1 y1 {tap ""}} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    if {$tap eq ""} {
        return
    }
    set centre [expr {($y0 + $y1) / 2.0}]
    set tx0 [expr {$x0 + 0.3}]
    set tx1 [expr {$x1 - 0.3}]
    set contact [expr {$tap eq "n" ? "nsc" : "psc"}]
    set diff [expr {$tap eq "n" ? "nsd" : "psd"}]
    rect $diff [expr {$tx0 - 0.12}] [expr {$centre - 0.2}] [expr {$tx1 + 0.12}] [expr {$centre + 0.2}]
    rect $contact $tx0 [expr {$centre - 0.085}] $tx1 [expr {$centre + 0.085}]
    rect li [expr {$tx0 - 0.08}] [expr {$centre - 0.085}] [expr {$tx1 + 0.08}] [expr {$centre + 0.085}]
    rect mcon $tx0 [expr {$centre - 0.085}] $tx1 [expr {$centre + 0.085}]
}

proc unit_pitch {geo} {
    lassign [dict get $geo bbox] x0 - x1
    return [expr {ceil(($x1 - $x0 + $::unit_space) * 100.0 - 0.001) / 100.0}]
}

# Draw rows of unit fingers over their drain tracks, with dummies tied to the rail.
# Returns the rails, the y of every track and the gate bus of each row.
proc unit_array {geo arrangement nets rail_net end_dummies x_first y_base rail_x0 rail_x1} {
    set columns [dict get $geo columns]
    set drain_x [lindex $columns 0]
    set source_x [lindex $columns 1]
    set pad [lindex [dict get $geo pads] 0]
    set pad_x0 [expr {[lindex $pad 0] - 0.06}]
    set pad_x1 [expr {[lindex $pad 2] + 0.06}]
    set pad_centre [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
    lassign [dict get $geo bbox] bx0 - bx1
    set pitch [unit_pitch $geo]
    set name [dict get $geo name]
    set tap [expr {$rail_net eq "vdd" ? "n" : "p"}]
    set y $y_base
    set rails {}
    set track_y {}
    set bus_y {}
    foreach line $arrangement {
        set line [concat [lrepeat $end_dummies {}] $line [lrepeat $end_dummies {}]]
        set last_x [expr {$x_first + ([llength $line] - 1) * $pitch}]
        set rail_top [expr {$y + $::row_rail_h}]
        rail $rail_x0 $y $rail_x1 $rail_top $tap
        lappend rails [list $y $rail_top]

        # Run the drain tracks
        set row_tracks [dict create]
        set t 0
        foreach net $nets {
            set ty [expr {$rail_top + 0.4 + $t * $::track_pitch}]
            rect m2 [expr {$x_first + $bx0}] $ty [expr {$last_x + $bx1}] [expr {$ty + $::track_w}]
            dict set row_tracks $net [expr {$ty + $::track_w / 2.0}]
            incr t
        }
        set diff_y [expr {$rail_top + 0.4 + ([llength $nets] - 1) * $::track_pitch + $::track_w + 0.5}]
        set origin_y [expr {$diff_y - [dict get $geo diff_y0]}]
        set top_y [expr {$origin_y + [dict get $geo diff_y1]}]
        set bus_centre [expr {$origin_y + $pad_centre}]

        # Place the units, drains to tracks and sources to the rail
        set index 0
        set active {}
        foreach net $line {
            set x [expr {$x_first + $index * $pitch}]
            box values 0 0 0 0
            getcell $name child 0 0 parent [u $x] [u $origin_y]
            set sx [expr {$x + $source_x}]
            set dx [expr {$x + $drain_x}]
            rect m1 [expr {$sx - 0.115}] [expr {$rail_top - 0.1}] [expr {$sx + 0.115}] [expr {$diff_y + 0.1}]
            if {$net eq ""} {
                rect m1 [expr {$dx - 0.115}] [expr {$rail_top - 0.1}] [expr {$dx + 0.115}] [expr {$diff_y + 0.1}]
                rect m1 [expr {$sx - 0.115}] [expr {$top_y - 0.1}] [expr {$sx + 0.115}] [expr {$bus_centre + 0.115}]
                rect m1 [expr {$x + $pad_x1 - 0.2}] [expr {$bus_centre - 0.115}] [expr {$sx + 0.115}] [expr {$bus_centre + 0.115}]
            } else {
                set ty [dict get $row_tracks $net]
                rect m1 [expr {$dx - 0.115}] [expr {$ty - 0.18}] [expr {$dx + 0.115}] [expr {$diff_y + 0.1}]
                via 1 $dx $ty
                lappend active $x
            }
            incr index
        }

        # Join the active gates
        rect m1 [expr {[lindex $active 0] + $pad_x0}] [expr {$bus_centre - 0.115}] \
            [expr {[lindex $active end] + $pad_x1}] [expr {$bus_centre + 0.245}]
        lappend track_y $row_tracks
        lappend bus_y [expr {$bus_centre + 0.065}]
        set y [expr {$bus_centre + 0.245 + 0.6}]
    }
    return [dict create rails $rails tracks $track_y buses $bus_y top [expr {$y - 0.6}] \
        x0 [expr {$x_first + $bx0}] x1 [expr {$last_x + $bx1}]]
}

# Draw the unit masters
proc unit_master {name type w l} {
    set geo [mos_master $name $type $w $l 1 top]
    dict set geo name $name
    return $geo
}
set pmos_unit [unit_master mirror_bank_punit pfet $pmos_w $pmos_l]
set input_unit [unit_master mirror_bank_nunit nfet $input_w $input_l]

# Arrange the matched rows
set pmos_arrangement [spread $pmos_legs $pmos_rows]
set input_arrangement [spread $input_legs $input_rows]
report_centroids pmos $pmos_legs $pmos_arrangement
report_centroids input $input_legs $input_arrangement
set pmos_nets [lsort -unique [lmap leg $pmos_legs {lindex $leg 1}]]
set input_nets [lsort -unique [lmap leg $input_legs {lindex $leg 1}]]

# Build the device macros
set pfet_macros {}
foreach device $pfet_row {
    lassign $device instance w l nf drain gate source
    lappend pfet_macros [fet_macro mirror_bank_[string tolower $instance] pfet $w $l $nf $drain $gate $source]
}
set nfet_macros {}
set dummy_masters [dict create]
foreach group $nfet_groups {
    set dummies [lindex $group 0]
    set devices [lrange $group 1 end]
    lassign [lindex $devices 0] - w l
    set key [string map {. p} [format "%g_%g" $w $l]]
    if {$dummies > 0 && ![dict exists $dummy_masters $key]} {
        dict set dummy_masters $key [fet_macro mirror_bank_ndummy_$key nfet $w $l 1 "" "" ""]
    }
    set ends {}
    if {$dummies > 0} {
        set ends [lrepeat $dummies [dict get $dummy_masters $key]]
    }
    lappend nfet_macros {*}$ends
    foreach device $devices {
        lassign $device instance w l nf drain gate source
        lappend nfet_macros [fet_macro mirror_bank_[string tolower $instance] nfet $w $l $nf $drain $gate $source]
    }
    lappend nfet_macros {*}$ends
}

# Draw the resistor and capacitor masters
proc res_master {name model l} {
    load $name
    box values 0 0 0 0
    set device sky130_fd_pr__res_high_po_$model
    set params [dict merge [sky130::${device}_defaults] [list l $l m 1 nx 1 guard 0]]
    sky130::${device}_draw $params
    cellname filepath $name $::parts_dir
    save
    set rects [mag_rects $::parts_dir/$name.mag]
    set ends {}
    foreach end [lsort -real -index 1 [dict get $rects xpolycontact]] {
        lappend ends [expr {([lindex $end 1] + [lindex $end 3]) / 2.0}]
    }
    lassign [union_bbox [all_rects $rects]] x0 y0 x1 y1
    return [dict create name $name ends $ends half_w [expr {max(-$x0, $x1)}] y0 $y0 y1 $y1]
}

proc cap_master {name w l units} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny $units tconnect 1 bconnect 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    cellname filepath $name $::parts_dir
    save
    set rects [mag_rects $::parts_dir/$name.mag]
    return [dict create name $name mim [union_bbox [dict get $rects mimcap]] \
        plate [union_bbox [dict get $rects metal3]]]
}

set level_masters {}
foreach item $level_resistors {
    lassign $item instance model l
    lappend level_masters [res_master mirror_bank_[string tolower $instance] $model $l]
}
set filter_masters {}
set cap_masters {}
foreach item $filters {
    lassign $item instance model l - - cap units
    lappend filter_masters [res_master mirror_bank_[string tolower $instance] $model $l]
    lappend cap_masters [cap_master mirror_bank_[string tolower $cap] $mim_w $mim_l $units]
}
puts "mirror_bank: masters drawn"

# Start the block
load mirror_bank_tree
box values 0 0 0 0
set labels {}

# Lay out the columns
lassign [dict get $pmos_unit bbox] pmos_bx0 - pmos_bx1
set hgn_x [expr {$edge_w + 0.7}]
set array_x0 [expr {$hgn_x + 1.0}]
set pmos_pitch [unit_pitch $pmos_unit]
set pmos_slots [expr {[llength [lindex $pmos_arrangement 0]] + 2 * $pmos_end_dummies}]
set pmos_x_first [expr {$array_x0 + $tie_w + 0.6 - $pmos_bx0}]
set pmos_x1 [expr {$pmos_x_first + ($pmos_slots - 1) * $pmos_pitch + $pmos_bx1}]
set pmos_rail_x1 [expr {$pmos_x1 + 0.6 + $tie_w}]
set cap_pitch 0
foreach cap $cap_masters {
    lassign [dict get $cap plate] x0 - x1
    set cap_pitch [expr {max($cap_pitch, $x1 - $x0 + $cap_space)}]
}
set caps_x0 [expr {$hgn_x + $lane_w / 2.0 + $cap_clear}]
set caps_x1 [expr {$caps_x0 + [llength $cap_masters] * $cap_pitch - $cap_space}]
lassign [dict get $input_unit bbox] input_bx0 - input_bx1
set input_pitch [unit_pitch $input_unit]
set input_slots [expr {[llength [lindex $input_arrangement 0]] + 2 * $input_end_dummies}]
set input_span [expr {($input_slots - 1) * $input_pitch + $input_bx1 - $input_bx0}]
set width [expr {max($pmos_rail_x1, $caps_x1) + 0.8 + $edge_w}]
set width [expr {ceil(max($width, $input_span + 2 * ($edge_w + 1.0)) * 10.0) / 10.0}]

# Draw the bottom vss rail
rail 0 0 $width $main_rail_h p
lappend labels [list vss m2 0 0 $width $main_rail_h]
set vss_rails [list [list 0 $main_rail_h]]

# Draw the reference input array
set input_x_first [expr {round(($width - ($input_slots - 1) * $input_pitch) * 50.0) / 100.0}]
set input_array [unit_array $input_unit $input_arrangement $input_nets vss $input_end_dummies \
    $input_x_first [expr {$main_rail_h + $band_gap}] 0 $width]
lappend vss_rails {*}[dict get $input_array rails]

# Draw the PMOS mirror array
set pmos_base [expr {[dict get $input_array top] + 2 * $band_gap}]
set pmos_array [unit_array $pmos_unit $pmos_arrangement $pmos_nets vdd $pmos_end_dummies \
    $pmos_x_first $pmos_base $array_x0 $pmos_rail_x1]

# Draw the main vdd rail
set vdd_y0 [expr {[dict get $pmos_array top] + 0.6}]
set vdd_y1 [expr {$vdd_y0 + $main_rail_h}]
rail 0 $vdd_y0 $width $vdd_y1
rail $array_x0 $vdd_y0 $pmos_rail_x1 $vdd_y1 n
lappend labels [list vdd m2 0 $vdd_y0 $width $vdd_y1]

# Tie the PMOS row rails to the main rail
foreach x [list $array_x0 [expr {$pmos_rail_x1 - $tie_w}]] {
    rect m3 $x $pmos_base [expr {$x + $tie_w}] $vdd_y1
    foreach rail_y [concat [dict get $pmos_array rails] [list [list $vdd_y0 $vdd_y1]]] {
        lassign $rail_y y0 y1
        rect via2 [expr {$x + 0.15}] [expr {$y0 + 0.15}] [expr {$x + $tie_w - 0.15}] [expr {$y1 - 0.15}]
    }
}

# Keep the leg lanes at the left end of the PMOS array
set leg_nets [lsearch -all -inline -not -exact $pmos_nets pmos_gate]
set leg_lane_x0 [expr {$pmos_x_first + $pmos_bx0 + 1.0}]
set res_x [expr {$leg_lane_x0 + [llength $leg_nets] * $lane_pitch}]

# Place the switch and inverter pfets on the vdd rail
set x [expr {$pmos_x_first + $pmos_bx0}]
set row_p_x0 $x
set row_p_top 0
set channel_pins {}
foreach macro $pfet_macros {
    set origin_x [expr {$x - [dict get $macro x0]}]
    set origin_y [expr {$vdd_y1 - [dict get $macro bottom]}]
    box values 0 0 0 0
    getcell [dict get $macro name] child 0 0 parent [u $origin_x] [u $origin_y]
    set pin_y [expr {$origin_y + [dict get $macro top]}]
    foreach pin [dict get $macro pins] {
        lassign $pin net pin_x
        lappend channel_pins [list $net [expr {$origin_x + $pin_x}] $pin_y below]
    }
    set row_p_top [expr {max($row_p_top, $pin_y)}]
    set x [expr {$origin_x + [dict get $macro x1] + $macro_gap}]
}
set row_p_x1 [expr {$x - $macro_gap}]
rect nwell [expr {$array_x0 - 0.3}] [expr {$pmos_base - 0.3}] [expr {$pmos_rail_x1 + 0.3}] $vdd_y1
rect nwell [expr {$row_p_x0 - 0.6}] $vdd_y0 [expr {$row_p_x1 + 0.6}] [expr {$row_p_top - 0.3}]

# Collect the nets that meet in the channel
set channel_nets {hg hg_n}
foreach pin $channel_pins {
    lappend channel_nets [lindex $pin 0]
}
foreach macro $nfet_macros {
    foreach pin [dict get $macro pins] {
        lappend channel_nets [lindex $pin 0]
    }
}
lappend channel_nets {*}$leg_nets
foreach item $level_resistors {
    lappend channel_nets {*}[lrange $item 3 4]
}
foreach item $filters {
    lappend channel_nets [lindex $item 3]
}
set seen {}
foreach net $channel_nets {
    if {$net ni $seen && $net ni {vdd vss}} {lappend seen $net}
}
set channel_nets $seen
set channel_y0 [expr {$row_p_top + 0.6}]
set track [dict create]
set t 0
foreach net $channel_nets {
    dict set track $net [expr {$channel_y0 + $t * $track_pitch + $track_w / 2.0}]
    incr t
}
set channel_y1 [expr {$channel_y0 + ($t - 1) * $track_pitch + $track_w}]

# Hang the replica and level nfets from the middle vss rail
set row_n_pins_y [expr {$channel_y1 + 0.6}]
set tallest 0
foreach macro $nfet_macros {
    set tallest [expr {max($tallest, [dict get $macro top] - [dict get $macro bottom])}]
}
set mid_vss_y0 [expr {$row_n_pins_y + $tallest}]
set mid_vss_y1 [expr {$mid_vss_y0 + $main_rail_h}]
rail 0 $mid_vss_y0 $width $mid_vss_y1 p
lappend vss_rails [list $mid_vss_y0 $mid_vss_y1]
set x [expr {$row_p_x1 + 2.0}]
foreach macro $nfet_macros {
    set origin_x [expr {$x - [dict get $macro x0]}]
    set origin_y [expr {$mid_vss_y0 + [dict get $macro bottom]}]
    box values 0 0 0 0
    getcell [dict get $macro name] v child 0 0 parent [u $origin_x] [u $origin_y]
    set pin_y [expr {$origin_y - [dict get $macro top]}]
    foreach pin [dict get $macro pins] {
        lassign $pin net pin_x
        lappend channel_pins [list $net [expr {$origin_x + $pin_x}] $pin_y above]
    }
    set x [expr {$origin_x + [dict get $macro x1] + $macro_gap}]
}

# Line up the filter resistors under their capacitors
set cap_centres {}
set index 0
foreach cap $cap_masters {
    lassign [dict get $cap mim] mx0 - mx1
    lassign [dict get $cap plate] px0
    lappend cap_centres [expr {$caps_x0 + $index * $cap_pitch - $px0 + ($mx0 + $mx1) / 2.0}]
    incr index
}
set filter_x {}
set end_xs {}
foreach master $filter_masters centre $cap_centres {
    lassign [dict get $master ends] left right
    if {$centre + $right - $left + 2.0 < $width - $edge_w} {
        set origin_x [expr {$centre - $left}]
    } else {
        set origin_x [expr {$centre - $right}]
    }
    set origin_x [expr {round($origin_x * 200.0) / 200.0}]
    lappend filter_x $origin_x
    lappend end_xs [expr {$origin_x + $left}] [expr {$origin_x + $right}]
}

# Slide each level resistor right until both its ends find free lanes
proc free_lanes {xs used} {
    foreach x $xs {
        foreach other $used {
            if {abs($x - $other) < $::lane_pitch} {return 0}
        }
    }
    return 1
}

set row_y [expr {$mid_vss_y1 + $band_gap}]
set resistor_pins {}
foreach item $level_resistors master $level_masters {
    lassign $item instance - - first second
    lassign [dict get $master ends] left right
    set origin_x [expr {$res_x - [dict get $master y0]}]
    while {![free_lanes [list [expr {$origin_x + $left}] [expr {$origin_x + $right}]] $end_xs]} {
        set origin_x [expr {$origin_x + $res_stagger}]
    }
    lappend end_xs [expr {$origin_x + $left}] [expr {$origin_x + $right}]
    set half [dict get $master half_w]
    set centre_y [expr {$row_y + $half}]
    box values 0 0 0 0
    getcell [dict get $master name] 90 child 0 0 parent [u $origin_x] [u $centre_y]
    lappend resistor_pins [list $first [expr {$origin_x + $left}] $centre_y]
    lappend resistor_pins [list $second [expr {$origin_x + $right}] $centre_y]
    set row_y [expr {$centre_y + $half + $res_row_gap}]
}

set outputs {}
foreach item $filters master $filter_masters centre $cap_centres origin_x $filter_x {
    lassign $item instance - - input output
    set half [dict get $master half_w]
    set centre_y [expr {$row_y + $half}]
    box values 0 0 0 0
    getcell [dict get $master name] 90 child 0 0 parent [u $origin_x] [u $centre_y]
    foreach end [dict get $master ends] {
        set end_x [expr {$origin_x + $end}]
        if {abs($end_x - $centre) < 0.01} {
            lappend outputs [list $output $end_x $centre_y]
        } else {
            lappend resistor_pins [list $input $end_x $centre_y]
        }
    }
    set row_y [expr {$centre_y + $half + $res_row_gap}]
}

# Draw the top vss rail under the capacitors
set top_vss_y0 [expr {$row_y - $res_row_gap + $band_gap}]
set top_vss_y1 [expr {$top_vss_y0 + $main_rail_h}]
rail 0 $top_vss_y0 $width $top_vss_y1
lappend vss_rails [list $top_vss_y0 $top_vss_y1]

# Place the filter capacitors with their ports above
set plate_y [expr {$top_vss_y1 + $cap_gap}]
set height 0
set port_pads {}
set index 0
foreach cap $cap_masters item $filters centre $cap_centres {
    lassign $item - - - - output
    lassign [dict get $cap plate] px0 py0 px1 py1
    lassign [dict get $cap mim] - my0 - my1
    set origin_x [expr {$caps_x0 + $index * $cap_pitch - $px0}]
    set origin_y [expr {$plate_y - $py0}]
    box values 0 0 0 0
    getcell [dict get $cap name] child 0 0 parent [u $origin_x] [u $origin_y]
    foreach tab_x [list [expr {$origin_x + $px0 + 1.0}] [expr {$origin_x + $px1 - 1.0 - $tab_w}]] {
        rect m3 $tab_x [expr {$top_vss_y0 + 0.2}] [expr {$tab_x + $tab_w}] [expr {$plate_y + 0.5}]
        rect via2 [expr {$tab_x + 0.3}] [expr {$top_vss_y0 + 0.4}] [expr {$tab_x + $tab_w - 0.3}] [expr {$top_vss_y1 - 0.4}]
    }
    set feed_y [expr {$top_vss_y1 + 0.45}]
    via 3 $centre $feed_y
    rect m4 [expr {$centre - 0.5}] [expr {$feed_y - 0.2}] [expr {$centre + 0.5}] [expr {$origin_y + $my0 + 1.0}]
    set port_y [expr {$origin_y + $my1 + $cap_clear}]
    via 3 $centre $port_y
    rect m4 [expr {$centre - 0.5}] [expr {$origin_y + $my1 - 1.0}] [expr {$centre + 0.5}] [expr {$port_y + 0.2}]
    set height [expr {max($height, $port_y + 1.0)}]
    lappend port_pads [list $output $centre [expr {$port_y - 0.19}]]
    incr index
}
set height [expr {ceil($height * 10.0) / 10.0}]
foreach pad $port_pads {
    lassign $pad name x y0
    rect m3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $height
    lappend labels [list $name m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height]
}

# Run lanes from the resistors
foreach pin $resistor_pins {
    lassign $pin net x y
    via_stack 1 3 $x $y h
    if {$net eq "vss"} {
        set rail_y [expr {($mid_vss_y0 + $mid_vss_y1) / 2.0}]
        lane $net $x $rail_y $y
        via 2 $x $rail_y
    } else {
        lane $net $x [dict get $track $net] $y
        via 2 $x [dict get $track $net]
        lappend channel_pins [list $net $x [dict get $track $net] lane]
    }
}
foreach pin $outputs {
    lassign $pin net x y
    via_stack 1 3 $x $y h
    lane $net $x $y [expr {$top_vss_y1 + 0.45}]
}

# Run lanes from the PMOS tracks up to the channel
set tracks_by_row [dict get $pmos_array tracks]
set lane_x $leg_lane_x0
foreach net $leg_nets {
    set low [expr {[dict get [lindex $tracks_by_row 0] $net] - 0.2}]
    lane $net $lane_x $low [expr {[dict get $track $net] + 0.2}]
    foreach row_tracks $tracks_by_row {
        via 2 $lane_x [dict get $row_tracks $net]
    }
    via 2 $lane_x [dict get $track $net]
    lappend channel_pins [list $net $lane_x [dict get $track $net] lane]
    set lane_x [expr {$lane_x + $lane_pitch}]
}

# Run the PMOS gate lane down to the input pair drains
set gate_x [expr {round($width * 50.0) / 100.0}]
set low [expr {[dict get [lindex [dict get $input_array tracks] 0] pmos_gate] - 0.2}]
lane pmos_gate $gate_x $low [expr {[lindex [dict get $pmos_array buses] end] + 0.2}]
foreach row_tracks [concat [dict get $input_array tracks] [dict get $pmos_array tracks]] {
    via 2 $gate_x [dict get $row_tracks pmos_gate]
}
foreach bus [dict get $pmos_array buses] {
    via_stack 1 3 $gate_x $bus h
}

# Run the reference lane from the bottom edge
set iref_x [expr {$gate_x - 2 * $lane_pitch}]
lane iref $iref_x 0 [expr {[lindex [dict get $input_array buses] end] + 0.2}]
foreach row_tracks [dict get $input_array tracks] {
    via 2 $iref_x [dict get $row_tracks iref]
}
foreach bus [dict get $input_array buses] {
    via_stack 1 3 $iref_x $bus h
}
lappend labels [list iref m3 [expr {$iref_x - $lane_w / 2.0}] 0 [expr {$iref_x + $lane_w / 2.0}] 1.0]

# Bring hg in from the left edge
lappend channel_pins [list hg 0 [dict get $track hg] edge]
lappend labels [list hg m2 0 [expr {[dict get $track hg] - $track_w / 2.0}] 0.5 [expr {[dict get $track hg] + $track_w / 2.0}]]

# Draw the channel tracks and the stubs that reach them
set spans [dict create]
foreach pin $channel_pins {
    lassign $pin net x y side
    set ty [dict get $track $net]
    if {$side eq "below"} {
        stub $net $x [expr {$y - 0.05}] [expr {$ty + 0.18}]
        via 1 $x $ty
    } elseif {$side eq "above"} {
        stub $net $x [expr {$ty - 0.18}] [expr {$y + 0.05}]
        via 1 $x $ty
    }
    dict lappend spans $net $x
}
dict for {net xs} $spans {
    set ty [dict get $track $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    if {$net eq "hg"} {set x0 0}
    rect m2 $x0 [expr {$ty - $track_w / 2.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + $track_w / 2.0}]
}

# Join every vss rail with edge straps
foreach x0 [list 0 [expr {$width - $edge_w}]] {
    rect m3 $x0 0 [expr {$x0 + $edge_w}] $top_vss_y1
    foreach rail_y $vss_rails {
        lassign $rail_y y0 y1
        rect via2 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x0 + $edge_w - 0.15}] [expr {$y1 - 0.15}]
    }
}

# Flatten into the block and label the ports
flatten mirror_bank
load mirror_bank
set port_kind {vdd {power inout} vss {ground inout} hg {signal input} iref {signal input}}
foreach item $labels {
    lassign $item name layer x0 y0 x1 y1
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    label $name center $layer
    port make
    set kind {signal output}
    if {[dict exists $port_kind $name]} {
        set kind [dict get $port_kind $name]
    }
    port use [lindex $kind 0]
    port class [lindex $kind 1]
}
box values 0 0 [u $width] [u $height]
puts [format "mirror_bank: %.2f x %.2f um" $width $height]
foreach item $labels {
    lassign $item name layer x0 y0 x1 y1
    puts [format "mirror_bank: port %-8s %s (%.3f %.3f) (%.3f %.3f)" $name $layer $x0 $y0 $x1 $y1]
}

# Write the views before the DRC pass. A GDS written after it here lost the
# resistor implant (RPM) on half of the poly resistors.
cellname filepath mirror_bank $out_dir
save
gds write $out_dir/mirror_bank.gds
file delete -force $parts_dir
puts "mirror_bank: wrote $out_dir/mirror_bank.mag and $out_dir/mirror_bank.gds"

# Run the full Magic DRC
drc style drc(full)
select top cell
drc check
drc catchup
puts "mirror_bank: magic drc [drc list count total] errors"
foreach {rule boxes} [drc listall why] {
    puts "mirror_bank:   [llength $boxes] x $rule"
}
quit -noprompt
