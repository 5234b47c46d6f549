# ==============================================================================
#  atten_drv.tcl  control driver layout, two inverters
# ==============================================================================

# Sizes in um
set nfet_w        1.0
set pfet_w        2.0
set gate_l        0.15
set column_pitch  2.8
set row_gap       0.8
set wire          0.23
set rail          0.48
set output_wire   0.30
set via_pad       0.32
set via_cut       0.26
set port_reach    0.6
set tap_offset    0.7

# The kit's generator centres each contact strip l/2 + 0.145 um off the gate,
# puts a lone gate contact 0.51 um inside its fixed bounding box, whose edges
# run along the guard ring's metal, and draws the n-well 0.265 um outside it.
set strip_offset   [expr {$gate_l / 2 + 0.145}]
set contact_inset  0.51
set well_margin    0.265

load atten_drv -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    global via_pad via_cut
    set pad [expr {$via_pad / 2}]
    set cut [expr {$via_cut / 2}]
    rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via1   [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc pin {name layer x y} {
    set half 0.1
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $name c $layer
    port make
}

# Place a device with its fixed box at (x, y) and return that box
proc device {kind name width x y options} {
    global gate_l
    set parameters [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set parameters w $width
    dict set parameters l $gate_l
    foreach {key value} $options {
        dict set parameters $key $value
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$parameters

    # The generator's cell name carries a suffix of Magic's making, random
    # in some versions, so the cell takes a name from its instance instead.
    cellname rename [instance list celldef $name] atten_drv_$name
    lassign [cellname property atten_drv_$name FIXED_BBOX] x1 y1 x2 y2
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# ==============================================================================
#  Devices
# ==============================================================================

# nfets take their gate contact on top and their ring tie at the bottom,
# pfets the reverse, so both gates meet between the rows.
set nfet_options {topc 1 botc 0 viagb 100 viagt 0}
set pfet_options {topc 0 botc 1 viagb 0 viagt 100}

foreach column {1 2} {
    set x [expr {($column - 1) * $column_pitch}]
    set nbox($column) [device nfet MN$column $nfet_w $x 0 $nfet_options]
    set y [expr {[lindex $nbox($column) 3] + $row_gap}]
    set pbox($column) [device pfet MP$column $pfet_w $x $y $pfet_options]
}

lassign $nbox(1) left vss_y
set right [lindex $nbox(2) 2]
set vdd_y [lindex $pbox(1) 3]
set gap_y [expr {([lindex $nbox(1) 3] + [lindex $pbox(1) 1]) / 2}]
set top_y [expr {$vdd_y + $rail / 2 + $port_reach}]

# One n-well over both pfets
rect nwell [expr {$left - $well_margin}] [expr {[lindex $pbox(1) 1] - $well_margin}] \
    [expr {$right + $well_margin}] [expr {$vdd_y + $well_margin}]

# ==============================================================================
#  Wiring
# ==============================================================================

set half [expr {$wire / 2}]
set output_half [expr {$output_wire / 2}]

foreach column {1 2} {
    lassign $nbox($column) x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]
    set yn [expr {($y1 + $y2) / 2}]
    set gate_bottom [expr {$y2 - $contact_inset}]
    lassign $pbox($column) x1 y1 x2 y2
    set yp [expr {($y1 + $y2) / 2}]
    set gate_top [expr {$y1 + $contact_inset}]
    set source [expr {$xc - $strip_offset}]
    set drain [expr {$xc + $strip_offset}]
    set center($column) $xc
    set drain_x($column) $drain

    # sources to the rails
    rect metal1 [expr {$source - $half}] $vss_y [expr {$source + $half}] $yn
    rect metal1 [expr {$source - $half}] $yp [expr {$source + $half}] $vdd_y

    # gates
    rect metal1 [expr {$xc - $half}] $gate_bottom [expr {$xc + $half}] $gate_top

    # drains, out through the top
    via $drain $yn
    via $drain $yp
    rect metal2 [expr {$drain - $output_half}] $yn [expr {$drain + $output_half}] $top_y
}

# Rails
rect metal1 $left [expr {$vss_y - $rail / 2}] $right [expr {$vss_y + $rail / 2}]
rect metal1 $left [expr {$vdd_y - $rail / 2}] $right [expr {$vdd_y + $rail / 2}]

# d from the left edge
rect metal1 $left [expr {$gap_y - $half}] $center(1) [expr {$gap_y + $half}]

# vcn to the second gate, met2 over the gap between the rows
set tap_x [expr {$center(2) - $tap_offset}]
rect metal1 [expr {$tap_x - $via_pad / 2}] [expr {$gap_y - $half}] $center(2) [expr {$gap_y + $half}]
via $tap_x $gap_y
rect metal2 $drain_x(1) [expr {$gap_y - $output_half}] $tap_x [expr {$gap_y + $output_half}]

# ==============================================================================
#  Ports
# ==============================================================================

set pin_y [expr {$top_y - 0.15}]
pin d   metal1 [expr {$left + 0.15}] $gap_y
pin vc  metal2 $drain_x(2) $pin_y
pin vcn metal2 $drain_x(1) $pin_y
pin vdd metal1 [expr {$left + 0.15}] $vdd_y
pin vss metal1 [expr {$left + 0.15}] $vss_y

gds write atten_drv
quit -noprompt
