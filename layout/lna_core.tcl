# klarwideband core assembly

# Blocks, instance names and floorplan roles
set row_blocks {cg_stage cascode_stage follower}
set bank_block mirror_bank
set side_block decap
set instances {cg_stage xcg cascode_stage xcascode follower xfollower mirror_bank xbank decap xdecap}

# Core ports in netlist order
set core_ports {rfin rfout hg iref cg_d cg_supply cs_in cs_d td_r fol_g vdd vss}
set top_pins {rfin cg_d cg_supply cs_in cs_d td_r fol_g rfout}
set bottom_pins {hg iref}
set supplies {vdd vss}

# Wiring dimensions (um)
set bias_w 0.6
set bias_pad 0.8
set bias_pitch 1.6
set rf_w 3.0
set strap_w 3.0
set bus_w 6.0
set space 1.6
set stub_len 1.5
set pin_len 2.0
set edge_tol 0.5

if {![info exists block_path]} {set block_path {build/layout}}
if {![info exists out_dir]} {set out_dir build/layout}

file mkdir $out_dir
foreach dir $block_path {addpath $dir}
snap internal
cellname rename (UNNAMED) lna_core

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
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
    set xa [expr {min($x1, $x2) + 0.15}]
    set xb [expr {max($x1, $x2) - 0.15}]
    set ya [expr {min($y1, $y2) + 0.15}]
    set yb [expr {max($y1, $y2) - 0.15}]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $cuts $level] $xa $ya $xb $yb
    }
}

proc pad {from to xc yc} {
    set half [expr {$::bias_pad / 2.0}]
    stack $from $to [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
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

# Find the first allowed edge that a port reaches, with its shape
proc port_edge {block net allowed} {
    if {![has_port $block $net]} {fail "$block has no $net port"}
    foreach edge $allowed {
        foreach shape [dict get [dict get $::info($block) ports] $net] {
            if {$edge in [edges $block $shape]} {return [list $edge $shape]}
        }
    }
    fail "$block port $net reaches none of these edges: $allowed"
}

# Load every block
set blocks [concat $row_blocks [list $bank_block $side_block]]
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

# Sort the nets by the edges their ports leave from
set bias_nets {}
foreach block $blocks {
    foreach net [dict keys [dict get $info($block) ports]] {
        if {$net in [concat $supplies $top_pins $bottom_pins]} continue
        if {$block in $row_blocks && [has_port $bank_block $net]} {
            if {$net ni $bias_nets} {lappend bias_nets $net}
        } elseif {$block ne $bank_block} {
            fail "$block port $net has no partner in the core"
        }
    }
}
foreach net [dict keys [dict get $info($bank_block) ports]] {
    if {$net ni [concat $supplies $bottom_pins $bias_nets]} {
        fail "$bank_block port $net has no partner in the core"
    }
}
set slot_nets {}
set lower_nets {}
foreach net $bias_nets {
    set bank_end($net) [port_edge $bank_block $net {top bottom}]
    if {[lindex $bank_end($net) 0] eq "bottom"} {
        lappend slot_nets $net
        lappend lower_nets $net
    }
}
foreach net $bottom_pins {
    set bank_end($net) [port_edge $bank_block $net {bottom left}]
    if {[lindex $bank_end($net) 0] eq "left"} {lappend slot_nets $net}
}

# Choose the edge where each block's rails are tied
foreach block $blocks {
    set prefer [expr {$block eq $side_block ? {left right} : {right left}}]
    set sides($block) {}
    foreach net $supplies {
        if {![has_port $block $net]} {fail "$block has no $net port"}
        set tie($block,$net) {}
        foreach side $prefer {
            foreach shape [dict get [dict get $info($block) ports] $net] {
                if {$side in [edges $block $shape]} {lappend tie($block,$net) [list $side $shape]}
            }
            if {[llength $tie($block,$net)] > 0} {
                if {$side ni $sides($block)} {lappend sides($block) $side}
                break
            }
        }
        if {[llength $tie($block,$net)] == 0} {fail "$block has no $net rail at its left or right edge"}
    }
}

# Place the stage row from the left
set pair_w [expr {2 * $strap_w + $space}]
set channel_w [expr {$space + [llength $slot_nets] * $bias_pitch}]
set lower_h [expr {$space + [llength $lower_nets] * $bias_pitch + $space + $stub_len}]
set bank_y $lower_h
set bus_y(vss) [expr {$bank_y + $height($bank_block) + $space + $stub_len}]
set bus_y(vdd) [expr {$bus_y(vss) + $bus_w + $space}]
set track_y0 [expr {$bus_y(vdd) + $bus_w + $space + $bias_pitch / 2.0}]
set row_y [expr {$track_y0 + [llength $bias_nets] * $bias_pitch + $space + $stub_len}]

proc place_group {block x y} {
    global pair origin width pair_w space sides
    if {"left" in $sides($block)} {
        set pair($block,left) $x
        set x [expr {$x + $pair_w + $space}]
    }
    set origin($block) [list $x $y]
    set x [expr {$x + $width($block) + $space}]
    if {"right" in $sides($block)} {
        set pair($block,right) $x
        set x [expr {$x + $pair_w + $space}]
    }
    return $x
}

set x 0.0
set row_top 0.0
foreach block $row_blocks {
    set x [place_group $block $x $row_y]
    set row_top [expr {max($row_top, $row_y + $height($block))}]
}
set row_right $x

# Place the bank clear of the stage straps, which share the bus region
set bank_x [expr {$channel_w + $space}]
while 1 {
    set bank_right [place_group $bank_block $bank_x $bank_y]
    set shift 0.0
    foreach side $sides($bank_block) {
        set p $pair($bank_block,$side)
        foreach block $row_blocks {
            foreach row_side $sides($block) {
                set q $pair($block,$row_side)
                if {$p < $q + $pair_w + $space && $q < $p + $pair_w + $space} {
                    set shift [expr {max($shift, $q + $pair_w + $space - $p)}]
                }
            }
        }
    }
    if {$shift == 0.0} break
    set bank_x [expr {$bank_x + $shift}]
}
set core_right [place_group $side_block [expr {max($row_right, $bank_right)}] 0.0]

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

# Move a block's shape into core coordinates
proc placed {block shape} {
    lassign $shape layer x1 y1 x2 y2
    set dx $::shift_x($block)
    set dy $::shift_y($block)
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Run a bottom port down to a met2 wire ending at y_end
proc drop {shape y_end} {
    global stub_len bias_w
    lassign $shape layer x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {min($x2 - $x1, $bias_w) / 2.0}]
    set y_stub [expr {$y1 - $stub_len}]
    rect $layer [expr {$xc - $half}] [expr {$y1 + 0.1}] [expr {$xc + $half}] $y_stub
    if {$layer ne "metal2"} {pad $layer metal2 $xc $y_stub}
    rect metal2 [expr {$xc - $bias_w / 2.0}] $y_stub [expr {$xc + $bias_w / 2.0}] $y_end
    return $xc
}

# Run a top port up to a met2 wire ending at y_end
proc rise {shape y_end} {
    global stub_len bias_w
    lassign $shape layer x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {min($x2 - $x1, $bias_w) / 2.0}]
    set y_stub [expr {$y2 + $stub_len}]
    rect $layer [expr {$xc - $half}] [expr {$y2 - 0.1}] [expr {$xc + $half}] $y_stub
    if {$layer ne "metal2"} {pad $layer metal2 $xc $y_stub}
    rect metal2 [expr {$xc - $bias_w / 2.0}] $y_stub [expr {$xc + $bias_w / 2.0}] $y_end
    return $xc
}

# Run a left port out to a met2 wire at x_end that falls to y_end
proc sidestep {shape x_end y_end} {
    global stub_len bias_w
    lassign $shape layer x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set half [expr {min($y2 - $y1, $bias_w) / 2.0}]
    set x_stub [expr {$x1 - $stub_len}]
    rect $layer [expr {$x1 + 0.1}] [expr {$yc - $half}] $x_stub [expr {$yc + $half}]
    if {$layer ne "metal3"} {pad $layer metal3 $x_stub $yc}
    rect metal3 $x_stub [expr {$yc - $bias_w / 2.0}] $x_end [expr {$yc + $bias_w / 2.0}]
    pad metal3 metal2 $x_end $yc
    rect metal2 [expr {$x_end - $bias_w / 2.0}] $yc [expr {$x_end + $bias_w / 2.0}] $y_end
}

proc track {xs yc} {
    set half [expr {$::bias_w / 2.0}]
    set reach [expr {$::bias_pad / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] [expr {$yc - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $reach}] [expr {$yc + $half}]
}

proc slot_x {net} {
    expr {$::space + ([lsearch $::slot_nets $net] + 0.5) * $::bias_pitch}
}

# Route the bias nets over the bank, or around it through the left channel
set index 0
foreach net $bias_nets {
    set upper_y [expr {$track_y0 + $index * $bias_pitch}]
    set upper_xs {}
    foreach block $row_blocks {
        if {![has_port $block $net]} continue
        set shape [placed $block [lindex [port_edge $block $net bottom] 1]]
        set xc [drop $shape $upper_y]
        pad metal2 metal3 $xc $upper_y
        lappend upper_xs $xc
    }
    lassign $bank_end($net) edge shape
    set shape [placed $bank_block $shape]
    if {$edge eq "top"} {
        set xc [rise $shape $upper_y]
        pad metal2 metal3 $xc $upper_y
        lappend upper_xs $xc
    } else {
        set lower_y [expr {$space + ([lsearch $lower_nets $net] + 0.5) * $bias_pitch}]
        set riser_x [slot_x $net]
        set xc [drop $shape $lower_y]
        pad metal2 metal3 $xc $lower_y
        track [list $riser_x $xc] $lower_y
        rect metal2 [expr {$riser_x - $bias_w / 2.0}] $lower_y [expr {$riser_x + $bias_w / 2.0}] $upper_y
        pad metal2 metal3 $riser_x $lower_y
        pad metal2 metal3 $riser_x $upper_y
        lappend upper_xs $riser_x
    }
    track $upper_xs $upper_y
    incr index
}

# Bring the mode and reference ports to the bottom edge
foreach net $bottom_pins {
    lassign $bank_end($net) edge shape
    set shape [placed $bank_block $shape]
    if {$edge eq "bottom"} {
        set xc [drop $shape 0.0]
    } else {
        set xc [slot_x $net]
        sidestep $shape $xc 0.0
    }
    set half [expr {$bias_w / 2.0}]
    set pin_box($net) [list metal2 [expr {$xc - $half}] 0.0 [expr {$xc + $half}] $pin_len]
}

# Raise the coil and output ports to the top edge
set conv_y [expr {$row_top + $stub_len + $rf_w / 2.0}]
set jumpers 0
foreach net $top_pins {
    set ends($net) {}
    foreach block $row_blocks {
        if {[has_port $block $net]} {
            lappend ends($net) [placed $block [lindex [port_edge $block $net top] 1]]
        }
    }
    if {[llength $ends($net)] == 0} {fail "no block has a $net port"}
    if {[llength $ends($net)] > 1} {
        incr jumpers
        set join_y($net) [expr {$conv_y + $jumpers * ($rf_w + $space)}]
    } else {
        set join_y($net) $conv_y
    }
}
set side_top [expr {[lindex $origin($side_block) 1] + $height($side_block)}]
set core_top [expr {max($conv_y + $jumpers * ($rf_w + $space) + $rf_w / 2.0 + $space + $pin_len, $side_top)}]
set hw [expr {$rf_w / 2.0}]
foreach net $top_pins {
    set y $join_y($net)
    set shared [expr {[llength $ends($net)] > 1}]
    set xs {}
    foreach shape $ends($net) {
        lassign $shape layer x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        set half [expr {max($x2 - $x1, $rf_w) / 2.0}]
        rect $layer $x1 [expr {$y2 - 0.1}] $x2 $y
        stack $layer [expr {$shared ? "metal4" : "metal5"}] \
            [expr {$xc - $half}] [expr {$y - $hw}] [expr {$xc + $half}] [expr {$y + $hw}]
        lappend xs $xc
    }
    # Join a port shared by two stages on met4, under the met5 pin risers
    if {$shared} {
        rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$y - $hw}] [tcl::mathfunc::max {*}$xs] [expr {$y + $hw}]
        stack metal4 metal5 [expr {$xc - $half}] [expr {$y - $hw}] [expr {$xc + $half}] [expr {$y + $hw}]
    }
    rect metal5 [expr {$xc - $half}] $y [expr {$xc + $half}] $core_top
    set pin_box($net) [list metal5 [expr {$xc - $half}] [expr {$core_top - $pin_len}] [expr {$xc + $half}] $core_top]
}

# Draw the supply buses
set bus_right 0.0
foreach name [array names pair] {
    set bus_right [expr {max($bus_right, $pair($name) + $pair_w)}]
}
foreach net $supplies {
    rect metal5 0 $bus_y($net) $bus_right [expr {$bus_y($net) + $bus_w}]
    set pin_box($net) [list metal5 0 $bus_y($net) $bus_right [expr {$bus_y($net) + $bus_w}]]
}

# Tie every block's rails to its own strap pair, vdd on the strap nearer the block
foreach block $blocks {
    foreach net $supplies {
        set spans($block,$net) {}
    }
    foreach net $supplies {
        foreach end $tie($block,$net) {
            lassign $end side shape
            lassign [placed $block $shape] layer x1 y1 x2 y2
            set near [expr {$net eq "vdd"}]
            if {$side eq "right"} {
                set sx1 [expr {$pair($block,right) + ($near ? 0 : $strap_w + $space)}]
                set sx2 [expr {$sx1 + $strap_w}]
                rect $layer [expr {$x2 - 0.1}] $y1 $sx2 $y2
            } else {
                set sx1 [expr {$pair($block,left) + ($near ? $strap_w + $space : 0)}]
                set sx2 [expr {$sx1 + $strap_w}]
                rect $layer $sx1 $y1 [expr {$x1 + 0.1}] $y2
            }
            stack $layer metal4 $sx1 $y1 $sx2 $y2
            lappend spans($block,$net) [list $sx1 $sx2 $y1 $y2]
        }
    }
    foreach net $supplies {
        foreach strap [lsort -unique [lmap span $spans($block,$net) {lrange $span 0 1}]] {
            lassign $strap sx1 sx2
            set ys [list $bus_y($net) [expr {$bus_y($net) + $bus_w}]]
            foreach span $spans($block,$net) {
                if {[lrange $span 0 1] eq $strap} {lappend ys {*}[lrange $span 2 3]}
            }
            rect metal4 $sx1 [tcl::mathfunc::min {*}$ys] $sx2 [tcl::mathfunc::max {*}$ys]
            stack metal4 metal5 $sx1 $bus_y($net) $sx2 [expr {$bus_y($net) + $bus_w}]
        }
    }
}

# Label the core ports
set number 1
foreach net $core_ports {
    box values {*}[lmap value [lrange $pin_box($net) 1 end] {format %.3fum $value}]
    label $net c [lindex $pin_box($net) 0]
    port make $number
    if {$net in $supplies} {
        port use [expr {$net eq "vdd" ? "power" : "ground"}]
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
