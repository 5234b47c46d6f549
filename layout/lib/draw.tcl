# ==============================================================================
#  draw.tcl  drawing helpers of the layout scripts
# ==============================================================================

# The sourcing script sets cell to the name of the cell it draws, which
# prefixes the names of the generated devices.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# Stacked vias from met1 up to the named metal over one box, with every
# metal of the stack 0.1 um wider than the cuts' box
proc stack {top x1 y1 x2 y2} {
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4}
    set last [lsearch $levels $top]
    foreach layer [lrange $levels 0 $last] {
        if {[string match metal* $layer]} {
            rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        }
    }
    foreach layer [lrange $levels 0 $last] {
        if {[string match via* $layer]} {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
}

proc pin {name layer x y} {
    box [format %.3f [expr {$x - 0.2}]]um [format %.3f [expr {$y - 0.2}]]um \
        [format %.3f [expr {$x + 0.2}]]um [format %.3f [expr {$y + 0.2}]]um
    label $name c $layer
    port make
}

# Tap strip with its contacts, li and met1
proc tap_strip {diffusion contact x1 y1 x2 y2 {metal 1}} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2}]
        set xa [expr {$x1 + 0.2}]
        set xb [expr {$x2 - 0.2}]
        rect $contact $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        rect locali [expr {$xa - 0.1}] [expr {$yc - 0.185}] [expr {$xb + 0.1}] [expr {$yc + 0.185}]
        if {$metal} {
            rect metal1 [expr {$xa - 0.1}] [expr {$yc - 0.185}] [expr {$xb + 0.1}] [expr {$yc + 0.185}]
            rect viali $xa [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
        }
    } else {
        set xc [expr {($x1 + $x2) / 2}]
        set ya [expr {$y1 + 0.2}]
        set yb [expr {$y2 - 0.2}]
        rect $contact [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        rect locali [expr {$xc - 0.185}] [expr {$ya - 0.1}] [expr {$xc + 0.185}] [expr {$yb + 0.1}]
        if {$metal} {
            rect metal1 [expr {$xc - 0.185}] [expr {$ya - 0.1}] [expr {$xc + 0.185}] [expr {$yb + 0.1}]
            rect viali [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yb
        }
    }
}

# Ring of tap strips on the given centre line
proc tap_ring {diffusion contact x1 y1 x2 y2 metal} {
    global tap
    set h [expr {$tap / 2}]
    tap_strip $diffusion $contact [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}] $metal
    tap_strip $diffusion $contact [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] $metal
    tap_strip $diffusion $contact [expr {$x1 - $h}] [expr {$y1 + $h}] [expr {$x1 + $h}] [expr {$y2 - $h}] $metal
    tap_strip $diffusion $contact [expr {$x2 - $h}] [expr {$y1 + $h}] [expr {$x2 + $h}] [expr {$y2 - $h}] $metal
}

# Generate a kit device centred on (x, y), optionally turned a quarter
# clockwise, and return its half width and half height
proc device {generator name x y parameters {turn 0}} {
    global cell
    set values [sky130::${generator}_defaults]
    foreach {key value} $parameters {
        dict set values $key $value
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$values

    # The generator's cell name carries a suffix of Magic's making, random
    # in some versions, so the cell takes a name from its instance instead.
    cellname rename [instance list celldef $name] ${cell}_$name
    select cell $name
    if {$turn} {
        rotate 90
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    set half_w [expr {[magic::i2u [expr {$x2 - $x1}]] / 2.0}]
    set half_h [expr {[magic::i2u [expr {$y2 - $y1}]] / 2.0}]
    move to [format %.3f [expr {$x - $half_w}]]um [format %.3f [expr {$y - $half_h}]]um
    select clear
    return [list $half_w $half_h]
}

proc resistor {name x y width length {units 1} {turn 0}} {
    set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $width]]]
    device $generator $name $x $y [list l $length nx $units guard 0] $turn
}

proc place {name x y half_w half_h} {
    select cell $name
    move to [format %.3f [expr {$x - $half_w}]]um [format %.3f [expr {$y - $half_h}]]um
    select clear
}

# Inner and outer reach of a 5.73 um unit's terminal pads from its centre
proc pad_span {length} {
    return [list [expr {$length / 2 - 0.025}] [expr {$length / 2 + 2.02}]]
}

# Row of 5.73 um res_high_po units on the line y, reaching from edge towards
# side (1 east, -1 west), with the upper pads stacked up to the metal upper
# and the lower pads up to lower. Returns its centre x, half width and half
# height.
proc unit_row {name edge side y length units upper lower} {
    global unit_pitch pad_half
    lassign [resistor $name 0 0 5.73 $length $units] half_w half_h
    set x [expr {$edge + $side * $half_w}]
    place $name $x $y $half_w $half_h
    lassign [pad_span $length] lo hi
    for {set j 0} {$j < $units} {incr j} {
        set xu [expr {$x + ($j - ($units - 1) / 2.0) * $unit_pitch}]
        stack $upper [expr {$xu - $pad_half + 0.15}] [expr {$y + $lo + 0.15}] \
            [expr {$xu + $pad_half - 0.15}] [expr {$y + $hi - 0.15}]
        stack $lower [expr {$xu - $pad_half + 0.15}] [expr {$y - $hi + 0.15}] \
            [expr {$xu + $pad_half - 0.15}] [expr {$y - $lo - 0.15}]
    }
    return [list $x $half_w $half_h]
}

proc via_at {top x y} {
    stack $top [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Gate bars above and below the fingers of a switch centred on (x, y), whose
# outer strips lie last from its centre, joined by a met1 strap east of it.
# Returns the strap's x.
proc gate_strap {x y half_w half_l last} {
    global sd_pitch
    set strap_x [expr {$x + $half_w + 0.6}]
    set first [expr {$x - $last + $sd_pitch / 2 - 0.145}]
    foreach sign {1 -1} {
        set y1 [expr {$y + $sign * ($half_l + 0.16)}]
        set y2 [expr {$y + $sign * ($half_l + 0.39)}]
        rect metal1 $first [expr {min($y1, $y2)}] [expr {$strap_x + 0.15}] [expr {max($y1, $y2)}]
    }
    rect metal1 [expr {$strap_x - 0.15}] [expr {$y - $half_l - 0.39}] [expr {$strap_x + 0.15}] [expr {$y + $half_l + 0.39}]
    return $strap_x
}
