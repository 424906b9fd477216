# Drawing procedures of the signal-path stages

# Sourced by every block script after its device table.

# Paint in microns on the 5 nm grid

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format "%.3fum" [grid $value]]
}

proc set_box {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Stack vias from metal low to metal high inside one box
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level < $high} {incr level} {
        via [lindex {- via1 via2 via3 via4} $level] $x1 $y1 $x2 $y2
    }
}

# Look up a size or unit count in the script's device table
proc size {instance key} {
    global devices
    foreach {name device sizes count nets} $devices {
        if {$name eq $instance} {
            if {$key eq "count"} { return $count }
            return [dict get $sizes $key]
        }
    }
    error "no device $instance"
}

# Kit limits and resistances for the electromigration and ground path lines
# The limits are the technology LEF's averages at 90 C (mA a cut, mA/um).
set em_limits {mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49 met1 2.8 met2 2.8 met3 6.8 met4 6.8 met5 10.17}
set sheet_ohms {met1 0.125 met2 0.125 met3 0.047 met4 0.047 met5 0.0285}
set cut_ohms {mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}

# Print one electromigration line against the kit's limit for the layer
proc em_cuts {path current count layer} {
    global em_limits
    set limit [dict get $em_limits $layer]
    set per [expr {$current / $count}]
    puts [format "em %s: %.2f mA, %d %s cuts, %.3f mA a cut, limit %.2f, %.0f %%" \
        $path $current $count $layer $per $limit [expr {100.0 * $per / $limit}]]
}

proc em_width {path current width layer} {
    global em_limits
    set limit [dict get $em_limits $layer]
    set density [expr {$current / $width}]
    puts [format "em %s: %.2f mA, %s %.2f um wide, %.2f mA/um, limit %.2f, %.0f %%" \
        $path $current $layer $width $density $limit [expr {100.0 * $density / $limit}]]
}

# Count the cuts that Magic has drawn of one via layer inside a box
proc cuts {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    feedback clear
    cif see $layer
    set count [feedback count]
    feedback clear
    return $count
}

# Measure boxes given as x1 y1 x2 y2
proc width {box} { return [expr {[lindex $box 2] - [lindex $box 0]}] }
proc height {box} { return [expr {[lindex $box 3] - [lindex $box 1]}] }
proc center_x {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc center_y {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

proc shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc label_pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    puts [format "Port %-10s %s  %.3f %.3f %.3f %.3f" $name $layer $x1 $y1 $x2 $y2]
}

# Draw one generator device as its own cell
set units [dict create]

proc unit {name device params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

# Find the bounding box of one layer of a unit cell inside a window, in um
proc extent {name layer {window {-500 -500 500 500}}} {
    load $name
    set_box {*}$window
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value * 0.005}}]
}

proc cell_box {name} {
    load $name
    select top cell
    set found [box values]
    select clear
    return [lmap value $found {expr {$value * 0.005}}]
}

# Record the shapes that the wiring needs from each kind of unit
proc mim_unit {name w {l ""}} {
    global units
    if {$l eq ""} { set l $w }
    unit $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    set mim [extent $name mimcap]
    dict set units $name [dict create bbox [cell_box $name] mim $mim \
        plate [extent $name m4 $mim] strip [extent $name m4 [list [lindex $mim 2] -500 500 500]]]
}

proc res_unit {name device length} {
    global units
    unit $name $device [list l $length guard 0]
    dict set units $name [dict create bbox [cell_box $name] \
        top [extent $name m1 {-500 0 500 500}] bottom [extent $name m1 {-500 -500 500 0}]]
}

# With gate_ends "both" every finger gets a poly contact at each end.
# At l under 0.26 um the generator alternates the contacts, because two pads
# side by side leave only 0.15 um of poly and local interconnect between them.
# Its min_allc is lowered to draw every pad, and the pads of each end are then
# merged into one poly, local interconnect and metal1 bar.
# With contacts "split" the odd columns keep their contact, local interconnect
# and metal1 in the upper part of the finger only and the even columns in the
# lower part, for split_straps with up_parity 1.
proc mos_unit {name device params diff_contact tap_contact {gate_ends one} {contacts full}} {
    global units
    set drawn [dict merge {guard 1 viagt 80 viagb 80 viagl 80 viagr 80} $params]
    if {$gate_ends eq "both"} {
        dict set drawn min_allc 0
    }
    if {$contacts eq "split"} {
        dict set drawn viasrc -45
        dict set drawn viadrn +45
    }
    unit $name $device $drawn
    if {$gate_ends eq "both"} {
        gate_bars $name
    }
    set columns [extent $name $diff_contact]
    if {$contacts eq "split"} {
        split_contacts $name $columns $diff_contact [dict get $params nf] [dict get $params w]
    }
    set ring [extent $name $tap_contact]
    set ring_top [list -500 [expr {[lindex $ring 3] - 0.17}] 500 [lindex $ring 3]]
    dict set units $name [dict create bbox [cell_box $name] columns $columns \
        gate [extent $name pc {-500 0 500 500}] ring $ring ring_m1 [extent $name m1 $ring_top] \
        nf [dict get $params nf] w [dict get $params w] gate_ends $gate_ends \
        mcon [column_mcon $name $columns [dict get $params nf] [dict get $params w]]]
}

# Cut each diffusion contact back to its own half of the finger, plus 0.2 um
# Adjacent columns then face each other with local interconnect over 0.56 um
# instead of 2.04 um, and the coupling between them drops to about a fifth of
# that of full columns. The far 0.8 um of each column is left without contact,
# which adds roughly 15 ohm a column in the diffusion. The removed contact is
# filled back with diffusion, and 0.08 um of local interconnect is left past the
# cut end of the contact (li.5).
proc split_contacts {name columns diff_contact nf w} {
    set diffusion [string map {dc diff} $diff_contact]
    lassign $columns x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set half [expr {$w / 2.0}]
    load $name
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x1 + 0.085 + $i * $pitch}]
        set keep [expr {$i % 2 ? 1 : -1}]
        set cut [expr {-0.2 * $keep}]
        set end [expr {-$keep * ($half + 0.1)}]
        set_box [expr {$x - 0.1}] [expr {min($cut, $end)}] [expr {$x + 0.1}] [expr {max($cut, $end)}]
        erase $diff_contact
        erase li
        set end [expr {-$keep * ($half - 0.06)}]
        rect $diffusion [expr {$x - 0.085}] [expr {min($cut, $end)}] [expr {$x + 0.085}] [expr {max($cut, $end)}]
        set end [expr {$cut - $keep * 0.08}]
        rect li [expr {$x - 0.085}] [expr {min($cut, $end)}] [expr {$x + 0.085}] [expr {max($cut, $end)}]
    }
}

# Merge the gate contact pads along each end of a row
proc gate_bars {name} {
    foreach window {{-500 0 500 500} {-500 -500 500 0}} {
        lassign [extent $name pc $window] x1 y1 x2 y2
        load $name
        rect poly [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    }
}

# Count the mcon cuts on the first even and the first odd diffusion column
proc column_mcon {name columns nf w} {
    lassign $columns x1 - x2 -
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set counts {}
    foreach index {0 1} {
        set x [expr {$x1 + 0.085 + $index * $pitch}]
        set found [extent $name mcon [list [expr {$x - 0.05}] [expr {-$w / 2.0}] [expr {$x + 0.05}] [expr {$w / 2.0}]]]
        lappend counts [cut_count mcon {*}$found]
    }
    return $counts
}

# Count the cuts that Magic draws in a via box, rounding down
proc cut_count {kind x1 y1 x2 y2} {
    set rules {mcon {0.17 0.19 0} via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}
    lassign [dict get $rules $kind] size space border
    set count 1
    foreach length [list [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]] {
        set count [expr {$count * max(1, int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6)))}]
    }
    return $count
}

proc unit_w {name} { global units; return [width [dict get $units $name bbox]] }
proc unit_h {name} { global units; return [height [dict get $units $name bbox]] }
proc ring_w {name} { global units; return [expr {[width [dict get $units $name ring]] - 0.17}] }
proc ring_h {name} { global units; return [height [dict get $units $name ring]] }

# Mirror the recorded shapes of a unit about its vertical axis
proc mirrored {info} {
    dict for {key value} $info {
        if {$key in {bbox mim plate strip top bottom columns gate ring ring_m1}} {
            lassign $value x1 y1 x2 y2
            dict set info $key [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        }
    }
    return $info
}

# Place a unit with its bounding box lower-left corner at x y, and return its shapes
# With orient "mirror" the unit is flipped left to right first.
proc place {name x y {orient ""}} {
    global units
    set info [dict get $units $name]
    set flip {}
    if {$orient eq "mirror"} {
        set info [mirrored $info]
        set flip h
    }
    lassign [dict get $info bbox] box_x1 box_y1
    set dx [grid [expr {$x - $box_x1}]]
    set dy [grid [expr {$y - $box_y1}]]
    box values 0 0 0 0
    getcell $name {*}$flip child 0 0 parent [um $dx] [um $dy]
    set placed [dict create origin [list $dx $dy]]
    foreach key {bbox mim plate strip top bottom} {
        if {[dict exists $info $key]} {
            dict set placed $key [shifted [dict get $info $key] $dx $dy]
        }
    }
    return $placed
}

# Place a MOS unit by its guard ring, with the left ring center line at x and the row center at y
proc place_mos {name x y} {
    global units
    set info [dict get $units $name]
    lassign [dict get $info bbox] box_x1 box_y1
    set cx [grid [expr {$x - [lindex [dict get $info ring] 0] - 0.085}]]
    place $name [expr {$cx + $box_x1}] [expr {$y + $box_y1}]
    return $cx
}

# List the diffusion column and finger center x of a row of nf fingers
proc finger_columns {x0 pitch nf} {
    set columns {}
    set fingers {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x0 + $i * $pitch}]
        if {$i < $nf} { lappend fingers [expr {$x0 + ($i + 0.5) * $pitch}] }
    }
    return [list $columns $fingers]
}

# Give a placed MOS row's finger count, half width, first and last column,
# column pitch and guard ring edges, in core coordinates
proc row_frame {name cx} {
    global units
    set info [dict get $units $name]
    set nf [dict get $info nf]
    lassign [dict get $info columns] column_x1 - column_x2 -
    lassign [dict get $info ring] ring_x1 ring_y1 ring_x2 ring_y2
    set x0 [expr {$cx + $column_x1 + 0.085}]
    set xn [expr {$cx + $column_x2 - 0.085}]
    return [dict create nf $nf half [expr {[dict get $info w] / 2.0}] x0 $x0 xn $xn \
        pitch [expr {($xn - $x0) / $nf}] ring_x1 $ring_x1 ring_y1 $ring_y1 ring_x2 $ring_x2 ring_y2 $ring_y2 \
        ring_l [expr {$cx + $ring_x1 + 0.085}] ring_r [expr {$cx + $ring_x2 - 0.085}]]
}

# Lift one end's gate contacts to metal2 with a metal1 pad and via1 along the row
proc gate_pad {x1 x2 cy sign gate_low} {
    set y1 [expr {$cy + $sign * $gate_low}]
    set y2 [expr {$cy + $sign * ($gate_low + 0.31)}]
    rect m1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    set y1 [expr {$cy + $sign * ($gate_low + 0.025)}]
    set y2 [expr {$cy + $sign * ($gate_low + 0.285)}]
    via via1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Strap an RF MOS row
# Columns of parity up_parity go to the upper metal3 plate and the others to
# the lower one. The gate bars run inside the guard ring and join outside it on
# gate_side (l or r). A unit drawn without "both" has each finger contacted at
# one end only, alternating, so both bars are needed.
proc mos_straps {name cx cy up_parity gate_side up_ext down_ext} {
    global units
    set info [dict get $units $name]
    set frame [row_frame $name $cx]
    dict with frame {}

    # Drop vias on the diffusion columns
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {($i % 2) == $up_parity} {
            via via1 [expr {$x - 0.13}] [expr {$cy + 0.15}] [expr {$x + 0.13}] [expr {$cy + $half - 0.15}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$cy - $half + 0.15}] [expr {$x + 0.13}] [expr {$cy - 0.15}]
        }
    }

    # Collect the columns on metal2 bars and lift them to the plates
    rect m2 [expr {$x0 - 0.18}] [expr {$cy + 0.10}] [expr {$xn + 0.18}] [expr {$cy + $half - 0.10}]
    rect m2 [expr {$x0 - 0.18}] [expr {$cy - $half + 0.10}] [expr {$xn + 0.18}] [expr {$cy - 0.10}]
    via via2 $x0 [expr {$cy + 0.225}] $xn [expr {$cy + $half - 0.20}]
    via via2 $x0 [expr {$cy - $half + 0.20}] $xn [expr {$cy - 0.225}]
    rect m3 [expr {$x0 - 0.2}] [expr {$cy + 0.2}] [expr {$xn + 0.2}] [expr {$cy + $up_ext}]
    rect m3 [expr {$x0 - 0.2}] [expr {$cy - $down_ext}] [expr {$xn + 0.2}] [expr {$cy - 0.2}]

    # Strap the gate contacts at both ends of the fingers
    lassign [dict get $info gate] - gate_y1 - -
    set gate_low [expr {$gate_y1 - 0.03}]
    set pad_x1 [expr {$x0 + $pitch / 2.0 - 0.13}]
    set pad_x2 [expr {$xn - $pitch / 2.0 + 0.13}]
    if {$gate_side eq "r"} {
        set join_x1 [expr {$ring_r + 0.6}]
        set join_x2 [expr {$ring_r + 1.6}]
        set bar_x1 $pad_x1
        set bar_x2 $join_x2
    } else {
        set join_x1 [expr {$ring_l - 1.6}]
        set join_x2 [expr {$ring_l - 0.6}]
        set bar_x1 $join_x1
        set bar_x2 $pad_x2
    }
    foreach sign {1 -1} {
        gate_pad $pad_x1 $pad_x2 $cy $sign $gate_low
        set y1 [expr {$cy + $sign * ($gate_low - 0.025)}]
        set y2 [expr {$cy + $sign * ($gate_low + 0.335)}]
        rect m2 $bar_x1 [expr {min($y1, $y2)}] $bar_x2 [expr {max($y1, $y2)}]
    }
    set gate_high [expr {$gate_low + 0.335}]
    rect m2 $join_x1 [expr {$cy - $gate_high}] $join_x2 [expr {$cy + $gate_high}]

    lassign [dict get $info ring_m1] tie_x1 - tie_x2 -
    return [dict create x0 $x0 xn $xn ring_l $ring_l ring_r $ring_r \
        tie_x1 [expr {$cx + $tie_x1}] tie_x2 [expr {$cx + $tie_x2}] \
        ring_b [expr {$cy + $ring_y1 + 0.085}] ring_t [expr {$cy + $ring_y2 - 0.085}] \
        join_x1 $join_x1 join_x2 $join_x2 join_y1 [expr {$cy - $gate_high}] join_y2 [expr {$cy + $gate_high}]]
}

# Strap an RF MOS row with its two diffusion nets led away on opposite sides
# Columns of parity up_parity rise on metal3 stubs to cy + up_ext and the others
# fall to cy - down_ext, each through via1 and via2 in its own half of the
# finger, so the two nets face each other only where the stub ends meet. Draw
# the unit with contacts "split" (and up_parity 1) to cut its contacts and
# metal1 columns to the same halves. The gate bars at both finger ends are
# joined on metal2 at both ends of the row, outside the guard ring.
proc split_straps {name cx cy up_parity up_ext down_ext} {
    global units
    set info [dict get $units $name]
    set frame [row_frame $name $cx]
    dict with frame {}

    # Lift every column in its own half and run its stub out of the row
    set up_count 0
    set down_count 0
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        if {($i % 2) == $up_parity} {
            set sign 1
            set end [expr {$cy + $up_ext}]
            incr up_count
        } else {
            set sign -1
            set end [expr {$cy - $down_ext}]
            incr down_count
        }
        set inner [expr {$cy + $sign * 0.15}]
        set outer [expr {$cy + $sign * ($half - 0.15)}]
        set near [expr {$cy + $sign * 0.25}]
        set start [expr {$cy + $sign * 0.225}]
        via via1 [expr {$x - 0.14}] [expr {min($inner, $outer)}] [expr {$x + 0.14}] [expr {max($inner, $outer)}]
        via via2 [expr {$x - 0.14}] [expr {min($near, $outer)}] [expr {$x + 0.14}] [expr {max($near, $outer)}]
        rect m3 [expr {$x - 0.19}] [expr {min($start, $end)}] [expr {$x + 0.19}] [expr {max($start, $end)}]
    }

    # Collect the gate contacts on metal2 bars joined at both row ends
    lassign [dict get $info gate] - gate_y1 - -
    set gate_low [expr {$gate_y1 - 0.03}]
    set gate_high [expr {$gate_low + 0.335}]
    set pad_x1 [expr {$x0 + $pitch / 2.0 - 0.13}]
    set pad_x2 [expr {$xn - $pitch / 2.0 + 0.13}]
    set left_x1 [expr {$ring_l - 1.6}]
    set left_x2 [expr {$ring_l - 0.6}]
    set right_x1 [expr {$ring_r + 0.6}]
    set right_x2 [expr {$ring_r + 1.6}]
    foreach sign {1 -1} {
        gate_pad $pad_x1 $pad_x2 $cy $sign $gate_low
        set y1 [expr {$cy + $sign * ($gate_low - 0.025)}]
        rect m2 $left_x1 [expr {min($y1, $cy + $sign * $gate_high)}] $right_x2 [expr {max($y1, $cy + $sign * $gate_high)}]
    }
    rect m2 $left_x1 [expr {$cy - $gate_high}] $left_x2 [expr {$cy + $gate_high}]
    rect m2 $right_x1 [expr {$cy - $gate_high}] $right_x2 [expr {$cy + $gate_high}]

    lassign [dict get $info ring_m1] tie_x1 - tie_x2 -
    lassign [dict get $info mcon] even_mcon odd_mcon
    set via1_cuts [cut_count via1 0 $inner 0.28 $outer]
    set via2_cuts [cut_count via2 0 $near 0.28 $outer]
    return [dict create x0 $x0 xn $xn pitch $pitch ring_l $ring_l ring_r $ring_r \
        tie_x1 [expr {$cx + $tie_x1}] tie_x2 [expr {$cx + $tie_x2}] \
        ring_b [expr {$cy + $ring_y1 + 0.085}] ring_t [expr {$cy + $ring_y2 - 0.085}] \
        join_x1 $left_x1 join_x2 $left_x2 right_x1 $right_x1 right_x2 $right_x2 \
        join_y1 [expr {$cy - $gate_high}] join_y2 [expr {$cy + $gate_high}] \
        up_count $up_count down_count $down_count stub_w 0.38 \
        up_mcon [expr {$up_parity ? $odd_mcon : $even_mcon}] down_mcon [expr {$up_parity ? $even_mcon : $odd_mcon}] \
        via1_cuts $via1_cuts via2_cuts $via2_cuts]
}

# Check the block and write it with its unit cells
proc write_block {} {
    global units block block_w block_h
    select top cell
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    puts [format "Bounding box: 0 0 %.3f %.3f um" $block_w $block_h]
    file mkdir build/layout
    set home [pwd]
    cd build/layout
    foreach name [dict keys $units] {
        load $name
        save $name
    }
    load $block
    save $block
    gds write $block.gds
    cd $home
    puts "Wrote build/layout/$block.mag and build/layout/$block.gds"
}
