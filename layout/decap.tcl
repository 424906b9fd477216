# Supply decoupling array

set block decap

# Devices: instance, generator, size, units, nets (a MIM's top plate first)
# Each damped unit's resistor hangs in the gap under its own capacitor.
set devices {
    XR   res_high_po_5p73  {l 0.51}     12 {vdd plate}
    XC   cap_mim_m3_1      {w 30 l 30}  12 {plate vss}
    XCB  cap_mim_m3_1      {w 30 l 30}  3  {vdd vss}
}
set columns 5

# Floorplan rules (um)
# The resistor pads keep 1.34 um off the capacitors (capm.11), which sets the
# drop from a capacitor to its resistor and the gap between the rows.
set margin 1.0
set column_gap 1.5
set rail_w 6.0
set rail_gap 0.4
set capm_clear 1.4
set res_drop 2.7
set row_gap 6.4
set pad_half 6.9
set tap_x 8.0
set tap_len 2.4

source layout/stage_units.tcl

# Local procedures


# Tie the substrate to the metal3 sheet with a short tap
proc substrate_tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.07}] [expr {$y - 0.085}] [expr {$x2 - 0.07}] [expr {$y + 0.085}]
    set_box [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    sky130::mcon_draw horz
    rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    via via1 [expr {$x1 + 0.1}] [expr {$y - 0.3}] [expr {$x2 - 0.1}] [expr {$y + 0.3}]
    via via2 [expr {$x1 + 0.1}] [expr {$y - 0.3}] [expr {$x2 - 0.1}] [expr {$y + 0.3}]
}

# Generate the units
mim_unit ${block}_cap [size XC w] [size XC l]
res_unit ${block}_res sky130_fd_pr__res_high_po_5p73 [size XR l]
puts "Units generated"

load $block -silent

# Work out the grid from the bottom up
set cap_w [unit_w ${block}_cap]
set cap_h [unit_h ${block}_cap]
set cap_info [dict get $units ${block}_cap]
set mim_inset [expr {[lindex [dict get $cap_info mim] 1] - [lindex [dict get $cap_info bbox] 1]}]
set res_half [expr {[unit_h ${block}_res] / 2.0}]
set damped_units [size XC count]
set units_total [expr {$damped_units + [size XCB count]}]
set rows [expr {($units_total + $columns - 1) / $columns}]
set row_y1 [grid [expr {$margin + $res_half + $res_drop - $mim_inset}]]
set row_pitch [expr {$cap_h - 2 * $mim_inset + $row_gap}]
set column_pitch [expr {$cap_w + $column_gap}]
set block_w [expr {2 * $margin + $columns * $cap_w + ($columns - 1) * $column_gap}]
set array_top [expr {$row_y1 + ($rows - 1) * $row_pitch + $cap_h}]
set vss_y1 [expr {$array_top + 0.6}]
set vss_y2 [expr {$vss_y1 + $rail_w}]
set vdd_y1 [expr {$vss_y2 + $rail_gap}]
set block_h [expr {$vdd_y1 + $rail_w}]

# Place the capacitors from the top row down, damped units first
set placed {}
for {set number 1} {$number <= $units_total} {incr number} {
    set row [expr {$rows - 1 - ($number - 1) / $columns}]
    set column [expr {($number - 1) % $columns}]
    set entry [place ${block}_cap [expr {$margin + $column * $column_pitch}] [expr {$row_y1 + $row * $row_pitch}]]
    identify XC$number
    dict set entry number $number
    dict set entry damped [expr {$number <= $damped_units}]
    lappend placed $entry
}
puts "Capacitors placed"

# Draw the vss sheet under the array, the rails and the vdd sheet over the array
rect m3 $margin $margin [expr {$block_w - $margin}] $vss_y2
rect m4 0 $vss_y1 $block_w $vss_y2
rect m4 0 $vdd_y1 $block_w $block_h
set rail_via3 [list $margin [expr {$vss_y1 + 0.2}] [expr {$block_w - $margin}] [expr {$vss_y2 - 0.2}]]
via via3 {*}$rail_via3
rect m5 0 0 $block_w $block_h
set rail_via4 [list $margin [expr {$vdd_y1 + 0.2}] [expr {$block_w - $margin}] [expr {$block_h - 0.2}]]
via via4 {*}$rail_via4

# Hang each resistor under its capacitor and open the sheet round its pads
for {set k 0} {$k < [llength $placed]} {incr k} {
    set entry [lindex $placed $k]
    if {![dict get $entry damped]} continue
    lassign [dict get $entry mim] mim_x1 mim_y1 mim_x2 -
    set rx [grid [expr {($mim_x1 + $mim_x2) / 2.0}]]
    set yr [grid [expr {$mim_y1 - $res_drop}]]
    set_box [expr {$rx - $pad_half - 0.5}] [expr {$yr - $res_drop - 1.0}] \
        [expr {$rx + $pad_half + 0.5}] [expr {$mim_y1 - $mim_inset}]
    erase m3
    set res [place ${block}_res [expr {$rx - [unit_w ${block}_res] / 2.0}] [expr {$yr - $res_half}]]
    identify XR[dict get $entry number]
    lset placed $k [dict merge $entry [dict create rx $rx yr $yr res $res]]
}
puts "Resistors placed"

# Join each upper head to the capacitor plate above it
# Its metal3 stays 1.34 um under the capacitor (capm.11), which keeps the pad to 1 um.
foreach entry $placed {
    if {![dict get $entry damped]} continue
    lassign [dict get $entry res top] pad_x1 pad_y1 pad_x2 pad_y2
    set mim_y1 [lindex [dict get $entry mim] 1]
    set pad_top [expr {$mim_y1 - $capm_clear}]
    via via1 [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$pad_x2 - 0.05}] [expr {$pad_y2 - 0.05}]
    via via2 [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_top - 0.05}]
    via via3 [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$pad_top - 0.05}]
    rect m4 [expr {$pad_x1 + 0.1}] [expr {$pad_y1 + 0.1}] [expr {$pad_x2 - 0.1}] [expr {$mim_y1 + 1.0}]
}

# Stack each lower head up to the vdd sheet on a wide pad, and tap the substrate beside it
foreach entry $placed {
    if {![dict get $entry damped]} continue
    lassign [dict get $entry res bottom] pad_x1 pad_y1 pad_x2 pad_y2
    set rx [dict get $entry rx]
    set head [list [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$pad_x2 - 0.05}] [expr {$pad_y2 - 0.05}]]
    set wide [list [expr {$rx - $pad_half + 0.05}] [expr {$pad_y1 + 0.1}] [expr {$rx + $pad_half - 0.05}] [expr {$pad_y2 - 0.1}]]
    via via1 {*}$head
    via via2 [expr {$rx - $pad_half}] [lindex $wide 1] [expr {$rx + $pad_half}] [lindex $wide 3]
    via via3 {*}$wide
    via via4 {*}$wide
    substrate_tap [expr {$rx + $tap_x}] [expr {$rx + $tap_x + $tap_len}] [dict get $entry yr]
}

# Drop each bare plate onto the vdd sheet through a pad under it
# The via4 cuts stay off the plate, whose contact cannot take a stacked via.
foreach entry $placed {
    if {[dict get $entry damped]} continue
    lassign [dict get $entry mim] mim_x1 mim_y1 mim_x2 -
    set cx [expr {($mim_x1 + $mim_x2) / 2.0}]
    set plate_y1 [lindex [dict get $entry plate] 1]
    rect m4 [expr {$cx - 8.0}] [expr {$mim_y1 - 3.0}] [expr {$cx + 8.0}] [expr {$plate_y1 + 1.0}]
    via via4 [expr {$cx - 7.9}] [expr {$mim_y1 - 2.9}] [expr {$cx + 7.9}] [expr {$mim_y1 - 0.2}]
}
puts "Wiring drawn"

# Sum the strap resistance from each rail to the farthest unit
# The farthest damped unit hangs in the bottom row. Each path is counted on
# one column's share of its sheet and rail vias, which bounds it from above.
set far [lindex $placed [expr {$damped_units - 1}]]
set hole_w [expr {2 * ($pad_half + 0.5)}]
set squares [expr {($vss_y1 - [center_y [dict get $far bbox]]) / $column_pitch}]
set squares [expr {$squares + ($rows - 1) * ($row_gap - 2 * $mim_inset) * (1.0 / ($column_pitch - $hole_w) - 1.0 / $column_pitch)}]
set rail_cuts [cut_count via3 0 [lindex $rail_via3 1] $column_pitch [lindex $rail_via3 3]]
set ohms [expr {$squares * [dict get $sheet_ohms met3] + [dict get $cut_ohms via3] / $rail_cuts}]
puts [format "ground path vss: %.3f ohm (%.2f squares of metal3 sheet over one column, %d via3 cuts into the rail)" \
    $ohms $squares $rail_cuts]

lassign [dict get $far res bottom] pad_x1 pad_y1 pad_x2 pad_y2
set rx [dict get $far rx]
set stack [dict create \
    via1 [cut_count via1 [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$pad_x2 - 0.05}] [expr {$pad_y2 - 0.05}]] \
    via2 [cut_count via2 [expr {$rx - $pad_half}] [expr {$pad_y1 + 0.1}] [expr {$rx + $pad_half}] [expr {$pad_y2 - 0.1}]] \
    via3 [cut_count via3 [expr {$rx - $pad_half + 0.05}] [expr {$pad_y1 + 0.1}] [expr {$rx + $pad_half - 0.05}] [expr {$pad_y2 - 0.1}]] \
    via4 [cut_count via4 [expr {$rx - $pad_half + 0.05}] [expr {$pad_y1 + 0.1}] [expr {$rx + $pad_half - 0.05}] [expr {$pad_y2 - 0.1}]]]
set squares [expr {($vdd_y1 - ($pad_y1 + $pad_y2) / 2.0) / $column_pitch}]
set rail_cuts [cut_count via4 0 [lindex $rail_via4 1] $column_pitch [lindex $rail_via4 3]]
set ohms [expr {$squares * [dict get $sheet_ohms met5] + [dict get $cut_ohms via4] / $rail_cuts}]
set counted {}
dict for {kind count} $stack {
    set ohms [expr {$ohms + [dict get $cut_ohms $kind] / $count}]
    lappend counted "$count $kind"
}
puts [format "ground path vdd: %.3f ohm (%.2f squares of metal5 sheet over one column, %d via4 cuts into the rail, %s at the resistor head)" \
    $ohms $squares $rail_cuts [join $counted ", "]]

# Label the ports
label_pin vdd m4 0 $vdd_y1 $block_w $block_h
label_pin vss m4 0 $vss_y1 $block_w $vss_y2

# Check and write
# The DRC style stays at its default here: switched to drc(full) before the
# GDS is written, it dropped the resistor implant and LVS saw generic poly.
write_block
quit -noprompt
