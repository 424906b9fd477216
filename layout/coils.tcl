# Coil spirals on metal5

# Coil geometry: name, turns, trace width, spacing, outer size, tap turns (um)
set coil_table {
    {ls    3  5.6  1.9  225  0}
    {ld1   4  6.2  2.2  158  0}
    {lg    2  4.6  2.8   72  0}
    {tcoil 7  4.1  1.8  130  6}
    {lfd   6  6.0  2.0  180  0}
}

# Leads below the spiral (um)
# The gap keeps the metal5 landings below the outer turn 0.4 um over the
# metal5 spacing (met5.2).
set cut_length 1.0
set lead_gap 2.0
set stub_length 2.0
set via_inset 0.2

source layout/stage_units.tcl
crashbackups stop

# Drop a via4 array into a square of the trace
proc landing {x y width} {
    global via_inset
    via via4 [expr {$x + $via_inset}] [expr {$y + $via_inset}] \
        [expr {$x + $width - $via_inset}] [expr {$y + $width - $via_inset}]
}

# Mark a net inside the cell without making it a port
proc net_label {name layer x y} {
    set_box $x $y $x $y
    label $name c $layer
}

# Draw one coil from a table row into the cell coil_<name>
# Every piece is painted before the vias and the cuts, because metal painted
# over a via4 or an rm5 area would replace it.
proc spiral {name turns width spacing outer tap} {
    global cut_length lead_gap stub_length via_inset
    set cell coil_$name
    set pitch [expr {$width + $spacing}]
    set span [expr {$outer - $width}]
    set half [expr {$width / 2.0}]

    # Reject rows that the drawing cannot hold
    if {$tap < 0 || $tap >= $turns} {
        error "$cell: tap $tap is not between 0 and [expr {$turns - 1}]"
    }
    set last [expr {$span - $pitch * (2 * $turns - 1)}]
    if {$last < $width + $cut_length + 1.6} {
        error "$cell: innermost segment of $last um cannot hold the landing and the cut"
    }
    if {$spacing < 1.6} {
        error "$cell: spacing $spacing um is under the metal5 spacing (met5.2)"
    }

    load $cell -silent
    box values 0 0 0 0

    # Paint the segments, each extended by half a width to fill the corners
    set x $half
    set y $half
    set centreline 0.0
    set directions {{0 1} {1 0} {0 -1} {-1 0}}
    for {set k 0} {$k < 4 * $turns} {incr k} {
        set length [expr {$k == 0 ? $span : $span - $pitch * (($k - 1) / 2)}]
        lassign [lindex $directions [expr {$k % 4}]] dx dy
        set x2 [expr {$x + $dx * $length}]
        set y2 [expr {$y + $dy * $length}]
        rect m5 [expr {min($x, $x2) - $half}] [expr {min($y, $y2) - $half}] \
            [expr {max($x, $x2) + $half}] [expr {max($y, $y2) + $half}]
        set centreline [expr {$centreline + $length}]
        set x $x2
        set y $y2
    }

    # Locate the inner end and the tap by their turn counts
    set inner_x [expr {$turns * $pitch}]
    set inner_y [expr {($turns - 1) * $pitch}]
    if {abs($x - $half - $inner_x) > 1e-6 || abs($y - $half - $inner_y) > 1e-6} {
        error "$cell: the spiral ends at $x $y, away from its inner end"
    }
    set tap_x [expr {$tap * $pitch}]
    set tap_y [expr {($tap - 1) * $pitch}]
    set landing_y [expr {-$lead_gap - $width}]
    set pin_y [expr {$landing_y - $cut_length - $stub_length}]

    # Run terminal a's lead down from the first segment
    rect m5 0 $pin_y $width 0

    # Run the underpass from the inner end to its stub below the spiral
    rect m4 $inner_x $landing_y [expr {$inner_x + $width}] [expr {$inner_y + $width}]
    rect m5 $inner_x $pin_y [expr {$inner_x + $width}] -$lead_gap

    # Run the tap lead from the tap corner to its stub below the spiral
    if {$tap > 0} {
        rect m4 $tap_x $landing_y [expr {$tap_x + $width}] [expr {$tap_y + $width}]
        rect m5 $tap_x $pin_y [expr {$tap_x + $width}] -$lead_gap
    }

    # Join the metal4 leads to metal5 at both ends
    landing $inner_x $inner_y $width
    landing $inner_x $landing_y $width
    if {$tap > 0} {
        landing $tap_x $tap_y $width
        landing $tap_x $landing_y $width
    }

    # Cut the spiral into its nets with metal5 resistors
    set cuts {}
    rect rm5 0 -$cut_length $width 0
    lappend cuts [list a 0 -$cut_length $width 0]
    set cut_x [expr {$inner_x + $width}]
    rect rm5 $cut_x $inner_y [expr {$cut_x + $cut_length}] [expr {$inner_y + $width}]
    lappend cuts [list inner_end $cut_x $inner_y [expr {$cut_x + $cut_length}] [expr {$inner_y + $width}]]
    set cut_y [expr {$landing_y - $cut_length}]
    rect rm5 $inner_x $cut_y [expr {$inner_x + $width}] $landing_y
    lappend cuts [list b $inner_x $cut_y [expr {$inner_x + $width}] $landing_y]
    if {$tap > 0} {
        set cut_y [expr {$tap_y + $width}]
        rect rm5 $tap_x $cut_y [expr {$tap_x + $width}] [expr {$cut_y + $cut_length}]
        lappend cuts [list tap $tap_x $cut_y [expr {$tap_x + $width}] [expr {$cut_y + $cut_length}]]
    }

    # Label the pins in port order, then the inner nets
    set pin_top [expr {$pin_y + $stub_length}]
    label_pin a m5 0 $pin_y $width $pin_top
    label_pin b m5 $inner_x $pin_y [expr {$inner_x + $width}] $pin_top
    if {$tap > 0} {
        label_pin tap m5 $tap_x $pin_y [expr {$tap_x + $width}] $pin_top
        net_label inner m5 [expr {$outer / 2.0}] [expr {$outer - $half - $tap * $pitch}]
    } else {
        net_label outer m5 $half [expr {$outer / 2.0}]
    }
    net_label under m4 [expr {$inner_x + $half}] [expr {-$lead_gap / 2.0}]

    # Report the cell
    foreach cut $cuts {
        lassign $cut place x1 y1 x2 y2
        puts [format "cut %-9s rm5 %.3f %.3f %.3f %.3f" $place $x1 $y1 $x2 $y2]
    }
    puts [format "%s: %d turns, %.2f um wide, %.2f um apart, %.2f um outer, tap %d, centreline %.2f um, %d via4 cuts a landing" \
        $cell $turns $width $spacing $outer $tap $centreline \
        [cut_count via4 [expr {$inner_x + $via_inset}] [expr {$inner_y + $via_inset}] \
            [expr {$inner_x + $width - $via_inset}] [expr {$inner_y + $width - $via_inset}]]]
}

# Check and write one coil cell
proc write_coil {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: Magic DRC errors: $errors"
    set home [pwd]
    cd build/layout
    save $cell
    gds write $cell.gds
    cd $home
    puts "Wrote build/layout/$cell.mag and build/layout/$cell.gds"
    return $errors
}

# Draw every coil of the table
file mkdir build/layout
set written {}
set errors 0
foreach row $coil_table {
    lassign $row name turns width spacing outer tap
    puts "== coil_$name"
    spiral $name $turns $width $spacing $outer $tap
    incr errors [write_coil coil_$name]
    lappend written coil_$name
}
puts "coils: wrote [llength $written] cells ([join $written {, }]), $errors Magic DRC errors"
quit -noprompt
