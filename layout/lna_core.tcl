# klarwideband core assembly

# Blocks, instance names and floorplan roles
set row_blocks {cg_stage cascode_stage follower}
set lower_blocks {mirror_bank decap}
set instances {cg_stage xcg cascode_stage xcascode follower xfollower mirror_bank xbank decap xdecap}

# Core ports in netlist order
set core_ports {rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g fol_d vdd vss_in vss vss_out}
set top_pins {rfin cg_d cg_supply cs_in cs_d td_r fol_g rfout fol_d}

# Design currents of the stage paths (mA), worst over the specification's range
set path_ma {rfin 3.0 cg_d 3.0 cg_supply 3.0 cs_d 5.0 td_r 5.0 fol_d 11.0 vdd 9.0 vss 5.0}
set bottom_pins {hg iref}
set bias_nets {cg_diode cs_diode cas_diode sink_diode fol_diode hg_buf}
set rail_grounds {vss_in vss_out}
set supplies {vss vdd}

# Wiring dimensions (um)
set block_gap 4.0
set bias_w 1.0
set bias_pitch 2.0
set bus_w 10.0
set strap_w 6.0
set pin_w 14.0
set space 2.0
set pin_len 2.0
set rf_w 4.0
set edge_tol 0.5
set via4_pitch 1.6

# Sheet and cut resistances of the kit (ohm/sq, ohm a cut)
set metal4_ohms 0.047
set metal5_ohms 0.0285
set via4_ohms 0.38

if {![info exists block_path]} {set block_path {build/layout}}
if {![info exists out_dir]} {set out_dir build/layout}

file mkdir $out_dir
foreach dir $block_path {addpath $dir}
snap internal
cellname rename (UNNAMED) lna_core

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via stack, with each cut inset so the enclosure rules hold
proc stack {from to x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {[lindex $cuts $level] eq "via4" ? 0.2 : 0.15}]
        rect [lindex $cuts $level] [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Count the via4 cuts that Magic makes of a stack box
proc via4_cuts {x1 y1 x2 y2} {
    set inner_w [expr {abs($x2 - $x1) - 0.4}]
    set inner_h [expr {abs($y2 - $y1) - 0.4}]
    set across [expr {int(($inner_w - 0.8) / $::via4_pitch) + 1}]
    set along [expr {int(($inner_h - 0.8) / $::via4_pitch) + 1}]
    return [expr {$across * $along}]
}

proc fail {message} {
    puts stderr "lna_core: $message"
    quit -noprompt
}

# Read a block's bounding box and port shapes in its own coordinates
proc read_block {cell} {
    load $cell
    box values 0 0 0 0
    units microns
    select top cell
    set bbox [box values]
    set names {}
    for {set index [port first]} {$index <= [port last]} {incr index} {
        if {![catch {port $index name} name] && $name ne ""} {lappend names $name}
    }
    select area labels
    set texts [setlabel text]
    set boxes [setlabel box]
    set ports [dict create]
    set seen {}
    foreach text $texts shape $boxes {
        if {$text ni $names || [list $text $shape] in $seen} continue
        lappend seen [list $text $shape]
        lassign $shape x1 y1 x2 y2
        # Query the layer at a corner that no other label touches
        set layer ""
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            box values ${x}um ${y}um ${x}um ${y}um
            select clear
            select area labels
            if {[lsort -unique [setlabel text]] eq [list $text]} {
                set layer [lindex [setlabel layer] 0]
                break
            }
        }
        if {$layer eq ""} {fail "$cell: the $text label overlaps other labels at every corner"}
        # Widen a point label to the paint rectangle under it
        if {$x1 == $x2 || $y1 == $y2} {
            select clear
            select chunk $layer
            lassign [select bbox] x1 y1 x2 y2
        }
        dict lappend ports $text [list $layer $x1 $y1 $x2 $y2]
    }
    select clear
    units default
    return [dict create bbox $bbox ports $ports]
}

proc has_port {block net} {
    dict exists [dict get $::info($block) ports] $net
}

# List the block edges that a shape reaches
proc edges {block shape} {
    lassign [dict get $::info($block) bbox] bx1 by1 bx2 by2
    lassign $shape layer x1 y1 x2 y2
    set tol $::edge_tol
    set result {}
    if {$y2 >= $by2 - $tol} {lappend result top}
    if {$y1 <= $by1 + $tol} {lappend result bottom}
    if {$x1 <= $bx1 + $tol} {lappend result left}
    if {$x2 >= $bx2 - $tol} {lappend result right}
    return $result
}

# Find a port's shapes on one edge, in core coordinates
proc ports_on {block net edge} {
    if {![has_port $block $net]} {fail "$block has no $net port"}
    set found {}
    foreach shape [dict get [dict get $::info($block) ports] $net] {
        if {$edge in [edges $block $shape]} {lappend found [placed $block $shape]}
    }
    if {[llength $found] == 0} {fail "$block port $net does not reach its $edge edge"}
    return $found
}

# Move a block's shape into core coordinates
proc placed {block shape} {
    lassign $shape layer x1 y1 x2 y2
    set dx $::shift_x($block)
    set dy $::shift_y($block)
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

proc center_x {shape} {expr {([lindex $shape 1] + [lindex $shape 3]) / 2.0}}

# Load every block
set blocks [concat $row_blocks $lower_blocks]
foreach block $blocks {
    set found 0
    foreach dir $block_path {
        if {[file exists $dir/$block.mag]} {set found 1}
    }
    if {!$found} {fail "no $block.mag in $block_path"}
    set info($block) [read_block $block]
    lassign [dict get $info($block) bbox] x1 y1 x2 y2
    set width($block) [expr {$x2 - $x1}]
    set height($block) [expr {$y2 - $y1}]
    puts [format "lna_core: %s is %.3f x %.3f um" $block $width($block) $height($block)]
}

# Stack the floor from the bottom: lower row, supply buses, bias tracks, stage row
set lower_y [expr {$pin_len + $space}]
set lower_top [expr {$lower_y + max($height(mirror_bank), $height(decap))}]
set bus_y(vdd) [expr {$lower_top + $space}]
set bus_y(vss) [expr {$bus_y(vdd) + $bus_w + $space}]
set track_y0 [expr {$bus_y(vss) + $bus_w + $space + $bias_pitch / 2.0}]
set row_y [expr {$track_y0 + [llength $bias_nets] * $bias_pitch + $space}]

# Place the stage row from the left edge
set x 0.0
foreach block $row_blocks {
    set origin($block) [list $x $row_y]
    set x [expr {$x + $width($block) + $block_gap}]
}
set core_right [expr {$x - $block_gap}]

# Place the bank under the cascode and the decoupling beside it, with the supply pins between
set pin_channel [expr {2 * $pin_w + 3 * $space}]
lassign $origin(cascode_stage) cascode_x
set bank_x [expr {max($block_gap, $cascode_x + ($width(cascode_stage) - $width(mirror_bank)) / 2.0)}]
set decap_x [expr {$bank_x + $width(mirror_bank) + $pin_channel}]
if {$decap_x + $width(decap) > $core_right} {
    set decap_x [expr {$core_right - $width(decap)}]
    set bank_x [expr {$decap_x - $pin_channel - $width(mirror_bank)}]
}
set origin(mirror_bank) [list $bank_x [expr {$lower_top - $height(mirror_bank)}]]
set origin(decap) [list $decap_x $lower_y]

load lna_core
foreach block $blocks {
    lassign [dict get $info($block) bbox] x1 y1
    lassign $origin($block) ox oy
    getcell $block child ${x1}um ${y1}um parent ${ox}um ${oy}um
    identify [dict get $instances $block]
    set shift_x($block) [expr {$ox - $x1}]
    set shift_y($block) [expr {$oy - $y1}]
    puts [format "lna_core: %s placed at %.3f %.3f um" $block $ox $oy]
}

# Raise the coil and output ports to the top edge on metal5
# A port that two stages share (fol_g) is first joined on metal4 above the row.
set row_top 0.0
foreach block $row_blocks {
    set row_top [expr {max($row_top, $row_y + $height($block))}]
}
set join_y [expr {$row_top + $rf_w + 2 * $space + $rf_w / 2.0}]
set core_top [expr {$join_y + $rf_w + $space + $pin_len}]
set hw [expr {$rf_w / 2.0}]
foreach net $top_pins {
    set ends {}
    foreach block $row_blocks {
        if {[has_port $block $net]} {lappend ends {*}[ports_on $block $net top]}
    }
    if {[llength $ends] == 0} {fail "no stage has a $net port"}
    set shared [expr {[llength $ends] > 1}]
    set xs {}
    foreach shape $ends {
        lassign $shape layer x1 y1 x2 y2
        set top [expr {$shared ? $join_y + $hw : $y2 + $rf_w}]
        rect metal4 $x1 [expr {$y2 - 0.1}] $x2 $top
        lappend xs [center_x $shape]
        set half($net) [expr {max($x2 - $x1, $rf_w) / 2.0}]
        set lift [expr {$top - $rf_w}]
    }
    set xc [lindex $xs end]
    set x1 [expr {$xc - $half($net)}]
    set x2 [expr {$xc + $half($net)}]
    if {$shared} {
        # Join the stages' ports on metal4, under the other pins' metal5 risers
        rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$join_y - $hw}] [tcl::mathfunc::max {*}$xs] [expr {$join_y + $hw}]
    }
    stack metal4 metal5 $x1 $lift $x2 [expr {$lift + $rf_w}]
    rect metal5 $x1 $lift $x2 $core_top
    if {[dict exists $path_ma $net]} {
        set current [dict get $path_ma $net]
        set cuts [via4_cuts $x1 $lift $x2 [expr {$lift + $rf_w}]]
        puts [format "em %s riser: %.1f mA, %d via4 cuts, %.2f mA a cut, limit 2.49, %.0f %%" \
            $net $current $cuts [expr {$current / $cuts}] [expr {100 * $current / $cuts / 2.49}]]
        puts [format "em %s riser: %.1f mA, met4 %.2f um wide, limit 6.80, %.0f %%" \
            $net $current [expr {$x2 - $x1}] [expr {100 * $current / ($x2 - $x1) / 6.8}]]
    }
    set pin_box($net) [list metal5 $x1 [expr {$core_top - $pin_len}] $x2 $core_top]
}

# Take the stages' ground rails to the core's side edges as pins
foreach net $rail_grounds {
    foreach block $row_blocks {
        if {![has_port $block $net]} continue
        set side [expr {$net eq "vss_in" ? "left" : "right"}]
        set shape [lindex [ports_on $block $net $side] 0]
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "metal5"} {fail "$block port $net is not on metal5"}
        set pin_box($net) $shape
        set rail($net) $shape
    }
}

# Route the bias lines from the bank's top edge over tracks under the row
set index 0
foreach net $bias_nets {
    set track_y [expr {$track_y0 + $index * $bias_pitch}]
    set xs {}
    foreach shape [ports_on mirror_bank $net top] {
        lassign $shape layer x1 y1 x2 y2
        set xc [center_x $shape]
        rect metal2 [expr {$xc - $bias_w / 2.0}] [expr {$y2 - 0.1}] [expr {$xc + $bias_w / 2.0}] [expr {$track_y + 0.5}]
        stack metal2 metal3 [expr {$xc - 0.5}] [expr {$track_y - 0.5}] [expr {$xc + 0.5}] [expr {$track_y + 0.5}]
        lappend xs $xc
        break
    }
    foreach block $row_blocks {
        if {![has_port $block $net]} continue
        set shape [lindex [ports_on $block $net bottom] 0]
        lassign $shape layer x1 y1 x2 y2
        set xc [center_x $shape]
        rect metal2 [expr {$xc - $bias_w / 2.0}] [expr {$track_y - 0.5}] [expr {$xc + $bias_w / 2.0}] [expr {$y1 + 0.1}]
        stack metal2 metal3 [expr {$xc - 0.5}] [expr {$track_y - 0.5}] [expr {$xc + 0.5}] [expr {$track_y + 0.5}]
        lappend xs $xc
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$track_y - $bias_w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$track_y + $bias_w / 2.0}]
    incr index
}

# Bring the mode and reference ports down to the bottom edge
foreach net $bottom_pins {
    set shape [lindex [ports_on mirror_bank $net bottom] 0]
    lassign $shape layer x1 y1 x2 y2
    set xc [center_x $shape]
    rect metal2 [expr {$xc - $bias_w / 2.0}] 0.0 [expr {$xc + $bias_w / 2.0}] [expr {$y1 + 0.1}]
    set pin_box($net) [list metal2 [expr {$xc - $bias_w / 2.0}] 0.0 [expr {$xc + $bias_w / 2.0}] $pin_len]
}

# Draw the supply buses on metal5 between the lower row and the tracks
set bus_x1 [lindex $origin(mirror_bank) 0]
set bus_x2 [expr {[lindex $origin(decap) 0] + $width(decap)}]
foreach block $row_blocks {
    foreach net $supplies {
        if {[has_port $block $net]} {
            foreach shape [ports_on $block $net bottom] {
                set bus_x1 [expr {min($bus_x1, [lindex $shape 1])}]
                set bus_x2 [expr {max($bus_x2, [lindex $shape 3])}]
            }
        }
    }
}
foreach net $supplies {
    rect metal5 $bus_x1 $bus_y($net) $bus_x2 [expr {$bus_y($net) + $bus_w}]
}

# Drop each stage's supply ports onto their bus on metal4
foreach block $row_blocks {
    foreach net $supplies {
        if {![has_port $block $net]} continue
        foreach shape [ports_on $block $net bottom] {
            lassign $shape layer x1 y1 x2 y2
            rect metal4 $x1 $bus_y($net) $x2 [expr {$y1 + 0.1}]
            stack metal4 metal5 $x1 $bus_y($net) $x2 [expr {$bus_y($net) + $bus_w}]
            set drop($block,$net) [list $x1 $x2 [expr {$y1 - $bus_y($net) - $bus_w}]]
        }
    }
}

# Take the buses down to the core's supply pins between the bank and the decoupling
# The vss strap crosses the vdd bus on metal3 and metal4, and runs on metal3 to
# metal5 below it.
set channel_x1 [expr {[lindex $origin(mirror_bank) 0] + $width(mirror_bank) + $space}]
set pin_x(vdd) $channel_x1
set pin_x(vss) [expr {$channel_x1 + $pin_w + $space}]
rect metal5 $pin_x(vdd) 0.0 [expr {$pin_x(vdd) + $pin_w}] [expr {$bus_y(vdd) + $bus_w}]
set vss_x1 $pin_x(vss)
set vss_x2 [expr {$pin_x(vss) + $pin_w}]
stack metal3 metal5 $vss_x1 0.0 $vss_x2 [expr {$bus_y(vdd) - $space}]
stack metal3 metal4 $vss_x1 [expr {$bus_y(vdd) - $space}] $vss_x2 $bus_y(vss)
stack metal3 metal5 $vss_x1 $bus_y(vss) $vss_x2 [expr {$bus_y(vss) + $bus_w}]
foreach net $supplies {
    set pin_box($net) [list metal5 $pin_x($net) 0.0 [expr {$pin_x($net) + $pin_w}] $pin_len]
}

# Tie the bank's rails to the pin straps from its right edge
# The vss rail passes under the vdd strap on metal4.
foreach net $supplies {
    set shape [lindex [ports_on mirror_bank $net right] 0]
    lassign $shape layer x1 y1 x2 y2
    if {$layer ne "metal4"} {fail "mirror_bank port $net is not on metal4"}
    set reach [expr {$net eq "vdd" ? $pin_x(vdd) + $pin_w : $vss_x2}]
    rect metal4 [expr {$x2 - 0.1}] $y1 $reach $y2
    if {$net eq "vdd"} {stack metal4 metal5 $pin_x(vdd) $y1 [expr {$pin_x(vdd) + $pin_w}] $y2}
}

# Tie the decoupling to the buses
# Its vdd is a metal5 sheet over the whole block, which reaches up to the vdd
# bus. Its vss rail rises on metal3 straps under that sheet to the vss bus, and
# joins the vss strap at its left end.
lassign $origin(decap) decap_x1 decap_y1
set decap_x2 [expr {$decap_x1 + $width(decap)}]
set decap_top [expr {$decap_y1 + $height(decap)}]
rect metal5 $decap_x1 [expr {$decap_top - 1.0}] $decap_x2 [expr {$bus_y(vdd) + 0.1}]
set shape [placed decap [lindex [dict get [dict get $info(decap) ports] vss] 0]]
lassign $shape layer x1 y1 x2 y2
rect metal4 $vss_x2 $y1 [expr {$x1 + 0.1}] $y2
set straps [expr {max(2, int($width(decap) / 30.0))}]
set pitch [expr {($width(decap) - 2 * $space - $strap_w) / ($straps - 1)}]
for {set k 0} {$k < $straps} {incr k} {
    set sx1 [expr {$decap_x1 + $space + $k * $pitch}]
    set sx2 [expr {$sx1 + $strap_w}]
    rect metal3 $sx1 [expr {($y1 + $y2) / 2.0}] $sx2 [expr {$bus_y(vss) + $bus_w}]
    stack metal3 metal5 $sx1 $bus_y(vss) $sx2 [expr {$bus_y(vss) + $bus_w}]
}

# Compute the middle ground's path from the cascode to its pin
# Below the vdd bus the strap is metal3, metal4 and metal5 in parallel, and
# metal3 with metal4 where it crosses the bus.
lassign $drop(cascode_stage,vss) x1 x2 drop_len
set drop_w [expr {$x2 - $x1}]
set drop_cuts [via4_cuts $x1 $bus_y(vss) $x2 [expr {$bus_y(vss) + $bus_w}]]
set along [expr {abs(($x1 + $x2) / 2.0 - ($vss_x1 + $vss_x2) / 2.0)}]
set stacked3 [expr {1.0 / (2 / $metal4_ohms + 1 / $metal5_ohms)}]
set stacked2 [expr {$metal4_ohms / 2}]
set crossing [expr {$bus_y(vss) + $bus_w / 2.0 - ($bus_y(vdd) - $space)}]
set below [expr {$bus_y(vdd) - $space}]
set ohms [expr {($drop_len + $bus_w / 2.0) / $drop_w * $metal4_ohms + $via4_ohms / $drop_cuts + $along / $bus_w * $metal5_ohms \
    + $crossing / $pin_w * $stacked2 + $below / $pin_w * $stacked3}]
puts [format "ground path vss (assembly): %.4f ohm, %.1f sq metal4 drop, %d via4 cuts, %.1f sq metal5 bus, %.1f sq strap over the vdd bus, %.1f sq strap below it" \
    $ohms [expr {($drop_len + $bus_w / 2.0) / $drop_w}] $drop_cuts [expr {$along / $bus_w}] [expr {$crossing / $pin_w}] [expr {$below / $pin_w}]]
foreach net $supplies {
    set current [dict get $path_ma $net]
    puts [format "em %s pin strap: %.1f mA, met5 %.2f um wide, limit 10.17, %.0f %%" \
        $net $current $pin_w [expr {100 * $current / $pin_w / 10.17}]]
}
puts [format "em cascode vss drop: 5.0 mA, %d via4 cuts, %.2f mA a cut, limit 2.49, %.0f %%" \
    $drop_cuts [expr {5.0 / $drop_cuts}] [expr {100 * 5.0 / $drop_cuts / 2.49}]]

# Label the core ports
set number 1
foreach net $core_ports {
    if {![info exists pin_box($net)]} {fail "no pin drawn for $net"}
    box values {*}[lmap value [lrange $pin_box($net) 1 end] {format %.3fum $value}]
    label $net c [lindex $pin_box($net) 0]
    port make $number
    if {$net eq "vdd"} {
        port use power
    } elseif {$net in {vss_in vss vss_out}} {
        port use ground
    } else {
        port use signal
    }
    port class inout
    incr number
}

# Write the views
select top cell
units microns
puts "lna_core: bbox [box values] um"
foreach net $core_ports {
    set place [lmap value [lrange $pin_box($net) 1 end] {format %.3f $value}]
    puts "lna_core: port $net on [lindex $pin_box($net) 0] at $place um"
}
units default
cellname filepath lna_core $out_dir
save
gds write $out_dir/lna_core.gds
puts "lna_core: wrote $out_dir/lna_core.mag and $out_dir/lna_core.gds"
quit -noprompt
