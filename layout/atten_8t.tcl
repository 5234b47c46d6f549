# ==============================================================================
#  atten_8t.tcl  tracking 8 dB section layout
# ==============================================================================

# Device sizes in um (total widths, finger counts, resistor lengths)
set fet_l       0.15
set ms1_w       208
set ms1_nf      4
set ms2_w       240
set ms2_nf      4
set ms3_w       165
set ms3_nf      2
set mc_w        375
set mc_nf       8
set mp_w        100
set mp_nf       2

# R1 stays off the 0.5 um minimum length, where the kit's generator leaves
# a 0.01 um xhrpoly sliver that fails P+ poly.1a.
set r1_units    5
set r1_l        0.52
set r2_units    3
set r2_l        1.06
set cc_side     2.0
set rg_l        2.25
set rg3_l       20.56
set rgm_l       20.56
set rb_l        20.56
set rm_l        20.56
set rdnw_l      26.8
set rdnw_units  2

# Wiring in um. The spines of a and b are narrower than those of vss, na,
# nb and x, and those of pa, pb, m and y narrower still, because each
# spine sets the deep n-well's width between two pockets, and the extracted
# well capacitance of the deep n-well costs more loss than the spines'
# resistance.
set spine       6.0
set spine_low   3.0
set spine_rf    4.5
set comb        3.0
set bridge      5.0
set ms1_combs   5
set ms2_combs   3
set ms3_combs   4
set mc_combs    2
set mp_combs    2
set pocket      0.6
set wall        1.2
set well_out    0.5
set ring_gap    1.5
set tap         0.6
set gap         2.0
set route       0.4
set route_pitch 0.8
set col_pitch   2.6
set bus         0.8
set bus_pitch   2.0

# The kit's generator puts contact strips one gate plus 0.295 um apart (the
# gate counts as 0.185 um when shorter), and the terminal pads of a
# res_high_po unit 1.0 um beyond each end of its body.
set sd_pitch    [expr {max($fet_l, 0.185) + 0.295}]
set pad_reach   1.0

# The units of a 5.73 um res_high_po row stand 6.21 um apart, and each of
# their terminal pads is 5.69 um wide.
set unit_pitch  6.21
set pad_half    2.845

# The MIM generator's box reaches 0.93 um beyond the plate in x (the bottom
# plate contact) and 0.2 um in y. The plate sits 0.73 um west of the box
# centre, and the met4 top plate contact lies 0.195 um inside it.
set mim_reach_x 0.93
set mim_reach_y 0.2
set mim_offset  0.73
set mim_inset   0.195

set cell atten_8t
load $cell -silent
snap internal

source [file join [file dirname [info script]] lib draw.tcl]

# ==============================================================================
#  Drawing helpers of this cell
# ==============================================================================

# Diffusion contact coverage in percent that leaves an odd number of
# licon cuts along a finger of width w, so that one cut sits on the
# finger's centre line. The generator's contact is 0.12 um shorter than
# the finger, and GDS output fills it with 0.17 um cuts at 0.34 um.
proc odd_cuts {w} {
    set length [expr {$w - 0.12}]
    set cuts [expr {int(floor(($length + 0.17) / 0.34))}]
    if {$cuts % 2} {
        return 100
    }
    return [expr {100.0 * (0.34 * $cuts - 0.34) / $length}]
}

# Switch with its body metal on the side body_side (gt top, gb bottom)
proc switch_fet {name x y width fingers body_side} {
    global fet_l
    set finger_w [expr {double($width) / $fingers}]
    set parameters [list w $finger_w l $fet_l nf $fingers]
    lappend parameters viagl 0 viagr 0 viagt 0 viagb 0 via$body_side 100

    # Magic's extresist ties an outer strip, which has a gate on one side
    # only, to its device along the whole gate edge only when a cut lies
    # on the gate's centre line. With a gap there it feeds the terminal at
    # that one point through the strip, which adds 60 to 180 ohm.
    lappend parameters diffcov [odd_cuts $finger_w]

    # Body ring contacted on the west side and the body's own side only,
    # which keeps every finger within the tap distance of LU.2.1 and the
    # body mesh small
    set far [dict get {gt gbc gb gtc} $body_side]
    lappend parameters grc 0 $far 0 full_metal 0
    device sky130_fd_pr__nfet_01v8 $name $x $y $parameters
}

# met2 path through the given points, one segment at a time
proc path2 {args} {
    path_on metal2 {*}$args
}

proc path3 {args} {
    path_on metal3 {*}$args
}

proc path_on {layer args} {
    global route
    set h [expr {$route / 2}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Rounded to 0.01 um, so that every placed cell sits on Magic's 0.005 um
# grid and rounds as the wiring drawn to it does
proc on_grid {value} {
    expr {round($value * 100.0) / 100.0}
}

# Met3 spine over a box, doubled in met4 with via3 cuts when asked
proc spine_bar {x1 y1 x2 y2 {doubled 1}} {
    rect metal3 $x1 $y1 $x2 $y2
    if {!$doubled} {
        return
    }
    rect metal4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    for {set yv [expr {$y1 + 0.6}]} {$yv < $y2 - 1.2} {set yv [expr {$yv + 4.0}]} {
        rect via3 [expr {$x1 + 0.6}] $yv [expr {$x2 - 0.6}] [expr {min($yv + 2.0, $y2 - 0.6)}]
    }
}

# 0.35 um res_high_po standing at x with its upper terminal at y. Returns
# the lower terminal's y.
proc hang {name x y length} {
    global pad_reach
    set reach [expr {$length / 2 + $pad_reach}]
    resistor $name $x [expr {$y - $reach}] 0.35 $length
    return [expr {$y - 2 * $reach}]
}

# Deep n-well around pockets given as boxes {x1 y1 x2 y2}, with its n-well
# ring, the walls between pockets side by side, n-taps on the ring and
# walls, and the substrate ring to vss. Returns the deep n-well's box, the
# n-tap ring's centre line and the substrate ring's. The n-taps carry met1,
# because in li alone the ring puts kilohms between the deep n-well's
# capacitance and its feed, and that loads the RF nodes with loss.
proc well_block {pockets} {
    global wall well_out ring_gap tap
    lassign [lindex $pockets 0] x1 y1 x2 y2
    foreach box $pockets {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    set dnw [list [expr {$x1 - $wall}] [expr {$y1 - $wall}] [expr {$x2 + $wall}] [expr {$y2 + $wall}]]
    lassign $dnw d1 d2 d3 d4
    rect dnwell $d1 $d2 $d3 $d4
    rect nwell [expr {$d1 - $well_out}] [expr {$d2 - $well_out}] [expr {$d3 + $well_out}] [expr {$d4 + $well_out}]
    foreach box $pockets {
        lassign $box a b c d
        box [format %.3f $a]um [format %.3f $b]um [format %.3f $c]um [format %.3f $d]um
        erase nwell
    }

    set inset [expr {($wall - $well_out) / 2}]
    set ring [list [expr {$d1 + $inset}] [expr {$d2 + $inset}] [expr {$d3 - $inset}] [expr {$d4 - $inset}]]
    tap_ring nsd nsc {*}$ring 1
    set h [expr {$tap / 2}]
    set sorted [lsort -real -index 0 $pockets]
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        set xc [expr {([lindex $left 2] + [lindex $right 0]) / 2}]
        tap_strip nsd nsc [expr {$xc - $h}] [expr {[lindex $ring 1] + $h}] \
            [expr {$xc + $h}] [expr {[lindex $ring 3] - $h}] 1
    }

    set out [expr {$well_out + $ring_gap + $h}]
    set sub [list [expr {$d1 - $out}] [expr {$d2 - $out}] [expr {$d3 + $out}] [expr {$d4 + $out}]]
    tap_ring psd psc {*}$sub 1
    return [list $dnw $ring $sub]
}

# Pocket around a switch centred on (x, 0)
proc pocket_box {x half_w half_h} {
    global pocket
    list [expr {$x - $half_w - $pocket}] [expr {-$half_h - $pocket}] \
        [expr {$x + $half_w + $pocket}] [expr {$half_h + $pocket}]
}

# n-tap ring to met2 at (x, y)
proc ring_via {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.4}] [expr {$x + 0.185}] [expr {$y + 0.4}]
    via_at metal2 $x $y
}

# Vertical met3 bus with its met2 feeders joined by via2
proc bus_line {x y1 y2} {
    global bus
    set h [expr {$bus / 2}]
    rect metal3 [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc feed {bus_x x y} {
    path2 $x $y $bus_x $y
    via_at metal3 $bus_x $y
}

# ==============================================================================
#  Switch with strapped fingers
# ==============================================================================

# Each source and drain strip keeps only the generator's own li and met1
# along its finger, because full-length metal on neighbouring strips of
# opposite terminals couples them 0.48 um apart over the whole finger.
# Met3 combs cross the fingers and reach alternate strips through short
# met1 and met2 stacks, the even strips (the generator's drains) from the
# west spine and the odd ones from the east spine, so that each terminal is
# strapped from its own side. Each strip meets only a few combs, because
# Magic's resistance extraction turns every loop of strip and comb into a
# mesh between all the finger terminals. The gates are joined by met1 bars
# above and below the fingers and a met1 strap on the east side. Returns
# the spines' y range and the strap's x.
#
# The extraction puts each finger's terminal at the middle of its gate
# edge, so one drain comb and one source comb straddle the middle. Spread
# evenly instead, the combs left that point 5 to 10 um of strip away, which
# came out as about 1 ohm in series with MS1 on each side.
proc strap_switch {x y fingers finger_w half_w combs {body_side gt}} {
    global sd_pitch comb
    set half_l [expr {$finger_w / 2}]
    set pitch [expr {$finger_w / (2 * $combs)}]
    set inner [expr {$comb / 2 + 0.2}]
    set outer [expr {$half_l - $pitch / 2}]
    set spine_in [expr {$half_w + 0.45}]
    set last [expr {$fingers * $sd_pitch / 2}]

    # comb centres, antisymmetric about the middle
    set centres {}
    for {set f 0} {$f < $combs} {incr f} {
        set share [expr {$combs > 1 ? double($f) / ($combs - 1) : 1.0}]
        lappend centres [expr {$y - $outer + $share * ($outer - $inner)}]
    }
    foreach centre [lreverse $centres] {
        lappend centres [expr {2 * $y - $centre}]
    }
    set bottom [expr {[lindex $centres 0] - $comb / 2}]
    set top [expr {[lindex $centres end] + $comb / 2}]

    # combs, each reaching its own strips through short via stacks
    for {set f 0} {$f < 2 * $combs} {incr f} {
        set y1 [expr {[lindex $centres $f] - $comb / 2}]
        set y2 [expr {$y1 + $comb}]
        if {$f % 2 == 0} {
            rect metal3 [expr {$x - $spine_in}] $y1 [expr {$x + $last + 0.45}] $y2
        } else {
            rect metal3 [expr {$x - $last - 0.45}] $y1 [expr {$x + $spine_in}] $y2
        }
        for {set k [expr {$f % 2}]} {$k <= $fingers} {incr k 2} {
            set xs [expr {$x + ($k - $fingers / 2.0) * $sd_pitch}]
            rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            rect via1   [expr {$xs - 0.13}] [expr {$y1 + 0.1}] [expr {$xs + 0.13}] [expr {$y2 - 0.1}]
            rect metal2 [expr {$xs - 0.14}] $y1 [expr {$xs + 0.14}] $y2
            rect via2 [expr {$xs - 0.14}] [expr {$y1 + 0.12}] [expr {$xs + 0.14}] [expr {$y2 - 0.12}]
        }
    }

    # Body ring's west side in met1, joined to the generator's met1 on the
    # body side. The generator's own vias there clash with those of the
    # body side at the corner, so these stop short of it.
    set ring_x [expr {$x - $half_w + 0.265}]
    rect viali [expr {$ring_x - 0.085}] [expr {$y - $half_l - 0.1}] [expr {$ring_x + 0.085}] [expr {$y + $half_l + 0.1}]
    set reach [dict create gt [list 0.5 0.9] gb [list 0.9 0.5]]
    lassign [dict get $reach $body_side] below above
    rect metal1 [expr {$ring_x - 0.115}] [expr {$y - $half_l - $below}] [expr {$ring_x + 0.115}] [expr {$y + $half_l + $above}]

    # gate bars and strap
    set strap_x [gate_strap $x $y $half_w $half_l $last]
    return [list $bottom $top $strap_x $spine_in]
}

# ==============================================================================
#  Port row: MS1 between the port capacitors
# ==============================================================================

# Spines from west to east: vss | MPA | pa | MCA | a | MS1 | b | MCB | pb | MPB | vss
lassign [switch_fet MS1 0 0 $ms1_w $ms1_nf gt] ms1_hx ms1_hy
lassign [switch_fet MCA 0 0 $mc_w $mc_nf gt] mc_hx mc_hy
lassign [switch_fet MPA 0 0 $mp_w $mp_nf gt] mp_hx mp_hy
switch_fet MCB 0 0 $mc_w $mc_nf gt
switch_fet MPB 0 0 $mp_w $mp_nf gt
set ms1_in [expr {$ms1_hx + 0.45}]
set mc_in [expr {$mc_hx + 0.45}]
set mp_in [expr {$mp_hx + 0.45}]
set mca_x [expr {-$ms1_in - $spine_rf - $mc_in}]
set mpa_x [expr {$mca_x - $mc_in - $spine_low - $mp_in}]
place MCA $mca_x 0 $mc_hx $mc_hy
place MPA $mpa_x 0 $mp_hx $mp_hy
place MCB [expr {-$mca_x}] 0 $mc_hx $mc_hy
place MPB [expr {-$mpa_x}] 0 $mp_hx $mp_hy

set ms1_fw [expr {double($ms1_w) / $ms1_nf}]
set mc_fw [expr {double($mc_w) / $mc_nf}]
set mp_fw [expr {double($mp_w) / $mp_nf}]
lassign [strap_switch 0 0 $ms1_nf $ms1_fw $ms1_hx $ms1_combs] ms1_lo ms1_hi ms1_strap
foreach side {1 -1} name {A B} {
    lassign [strap_switch [expr {$side * $mca_x}] 0 $mc_nf $mc_fw $mc_hx $mc_combs] mc_lo mc_hi strap(MC$name)
    lassign [strap_switch [expr {$side * $mpa_x}] 0 $mp_nf $mp_fw $mp_hx $mp_combs] mp_lo mp_hi strap(MP$name)
}

# Pockets in one deep n-well, one for each switch. MCA and MPA share body
# bpa, and MCB and MPB bpb, joined in metal, because a pocket around both
# would add the p-well under the spine between them to the body's well
# capacitance.
set port_hy [expr {max($mc_hy, $mp_hy) + $pocket}]
set port_pockets [list [pocket_box 0 $ms1_hx $ms1_hy]]
foreach side {-1 1} {
    lappend port_pockets [pocket_box [expr {$side * $mca_x}] $mc_hx $mc_hy] \
        [pocket_box [expr {$side * $mpa_x}] $mp_hx $mp_hy]
}
lassign [well_block $port_pockets] dnw_u ring_u sub_u

# Spines of the port row; the outer vss spines reach the substrate ring
set a_x1 [expr {$mca_x + $mc_in}]
set a_x2 [expr {-$ms1_in}]
set pa_x1 [expr {$mpa_x + $mp_in}]
set pa_x2 [expr {$mca_x - $mc_in}]
set vss_x2 [expr {$mpa_x - $mp_in}]
set vss_x1 [expr {$vss_x2 - $spine}]
set port_lo [expr {min($mc_lo, $ms1_lo)}]
set port_hi [expr {max($mc_hi, $ms1_hi)}]
foreach side {-1 1} {
    spine_bar [expr {min($side * $pa_x1, $side * $pa_x2)}] $mc_lo [expr {max($side * $pa_x1, $side * $pa_x2)}] $mc_hi 0
    spine_bar [expr {min($side * $vss_x1, $side * $vss_x2)}] $mp_lo [expr {max($side * $vss_x1, $side * $vss_x2)}] $mp_hi 0
    set sub_x [expr {$side * [lindex $sub_u 2]}]
    stack metal3 [expr {$sub_x - 0.15}] [expr {$mp_lo + 0.2}] [expr {$sub_x + 0.15}] [expr {$mp_hi - 0.2}]
}

# ==============================================================================
#  Series arm
# ==============================================================================

# R1 rows under the port row: a and b up to met3, na and nb up to met4
lassign [pad_span $r1_l] r1_lo r1_hi
set r1_y [on_grid [expr {[lindex $sub_u 1] - $tap / 2 - $gap - $r1_hi}]]
lassign [unit_row R1A [expr {-$ms1_in}] -1 $r1_y $r1_l $r1_units metal3 metal4] r1a_x r1_hx
unit_row R1B $ms1_in 1 $r1_y $r1_l $r1_units metal3 metal4
set row_out [expr {-$r1a_x + $r1_hx - 0.5}]

# a and b: spines from the port row down to bands over the rows' outer pads
set band_lo [expr {$r1_y + $r1_lo + 0.05}]
set band_hi [expr {$r1_y + $r1_hi + $gap / 2}]
foreach side {-1 1} {
    spine_bar [expr {min($side * $a_x1, $side * $a_x2)}] $band_lo [expr {max($side * $a_x1, $side * $a_x2)}] $port_hi
    rect metal3 [expr {min($side * $row_out, $side * $ms1_in)}] $band_lo \
        [expr {max($side * $row_out, $side * $ms1_in)}] $band_hi
    rect metal4 [expr {min($side * $row_out, $side * $ms1_in)}] [expr {$r1_y - $r1_hi + 0.05}] \
        [expr {max($side * $row_out, $side * $ms1_in)}] [expr {$r1_y - $r1_lo - 0.05}]
}

# MS3A and MS3B under the rows, each in a pocket of body b3: na | MS3A | m | MS3B | nb
lassign [switch_fet MS3A 0 0 $ms3_w $ms3_nf gt] ms3_hx ms3_hy
switch_fet MS3B 0 0 $ms3_w $ms3_nf gt
set ms3_in [expr {$ms3_hx + 0.45}]
set ms3_x [expr {$spine_low / 2 + $ms3_in}]
set outer [expr {$well_out + $ring_gap + $tap + $wall}]
set ms3_y [on_grid [expr {$r1_y - $r1_hi - $gap - $outer - $pocket - $ms3_hy}]]
place MS3A [expr {-$ms3_x}] $ms3_y $ms3_hx $ms3_hy
place MS3B $ms3_x $ms3_y $ms3_hx $ms3_hy
set ms3_fw [expr {double($ms3_w) / $ms3_nf}]
lassign [strap_switch [expr {-$ms3_x}] $ms3_y $ms3_nf $ms3_fw $ms3_hx $ms3_combs] ms3_lo ms3_hi strap(MS3A)
lassign [strap_switch $ms3_x $ms3_y $ms3_nf $ms3_fw $ms3_hx $ms3_combs] ms3_lo ms3_hi strap(MS3B)
set b3a_box [list [expr {-$ms3_x - $ms3_hx - $pocket}] [expr {$ms3_y - $ms3_hy - $pocket}] \
    [expr {-$ms3_x + $ms3_hx + $pocket}] [expr {$ms3_y + $ms3_hy + $pocket}]]
set b3b_box [list [expr {$ms3_x - $ms3_hx - $pocket}] [expr {$ms3_y - $ms3_hy - $pocket}] \
    [expr {$ms3_x + $ms3_hx + $pocket}] [expr {$ms3_y + $ms3_hy + $pocket}]]
lassign [well_block [list $b3a_box $b3b_box]] dnw_m ring_m sub_m

# m between the switches; na and nb up to the rows' inner pads, in met3 alone so that m crosses nb
# in met4
set n_x1 [expr {$ms3_x + $ms3_in}]
set n_x2 [expr {$n_x1 + $spine}]
spine_bar [expr {-$spine_low / 2}] $ms3_lo [expr {$spine_low / 2}] $ms3_hi
foreach side {-1 1} {
    spine_bar [expr {min($side * $n_x1, $side * $n_x2)}] $ms3_lo \
        [expr {max($side * $n_x1, $side * $n_x2)}] [expr {$r1_y - $r1_lo - 0.05}] 0
}

# ==============================================================================
#  Shunt arm
# ==============================================================================

# R2 and CC east of pocket b3, level with the top of its combs, with m
# bridged to them in met4 over MS3B and nb. Crossing nb costs nothing,
# because MS3B is always on.
lassign [pad_span $r2_l] r2_lo r2_hi
set sub_m_east [expr {[lindex $sub_m 2] + $tap / 2}]
set shunt_west [expr {max($sub_m_east, $n_x2) + $gap}]
set r2_y [on_grid [expr {$ms3_hi - $bridge - $r2_lo - 0.05}]]
lassign [unit_row R2 $shunt_west 1 $r2_y $r2_l $r2_units metal4 metal3] r2_x r2_hx
set r2_west [expr {$r2_x - $r2_hx + 0.5}]
set cc_hx [expr {$cc_side / 2 + $mim_reach_x}]
set cc_hy [expr {$cc_side / 2 + $mim_reach_y}]
set cc_x [on_grid [expr {$r2_x + $r2_hx + $gap + $cc_hx}]]
set cc_y $r2_y
device sky130_fd_pr__cap_mim_m3_1 CC $cc_x $cc_y [list w $cc_side l $cc_side]
set plate_x [expr {$cc_x - $mim_offset}]
set plate_half [expr {$cc_side / 2 - $mim_inset}]

# m: the bridge covers R2's upper pads and the top plate, and stops short
# of the bottom plate contact east of the plate
set m_lo [expr {$r2_y + $r2_lo + 0.05}]
rect metal4 [expr {-$spine_low / 2 + 0.3}] $m_lo [expr {$plate_x + $plate_half}] $ms3_hi
rect metal4 [expr {$plate_x - $plate_half}] [expr {$cc_y - $plate_half}] \
    [expr {$plate_x + $plate_half}] $ms3_hi

# x: met3 band over R2's lower pads into the bottom plate
set x_top [expr {$r2_y - $r2_lo - 0.05}]
set x_bottom [expr {$r2_y - $r2_hi - $gap + 0.3}]
rect metal3 $r2_west $x_bottom [expr {$cc_x - $cc_hx + 0.2}] $x_top

# MS2A and MS2B side by side under R2: x | MS2A | y | MS2B | vss. The x
# spine stays clear of nb in met3.
lassign [switch_fet MS2A 0 0 $ms2_w $ms2_nf gb] ms2_hx ms2_hy
switch_fet MS2B 0 0 $ms2_w $ms2_nf gb
set ms2_in [expr {$ms2_hx + 0.45}]
set ms2_dx [expr {$spine_low / 2 + $ms2_in}]
set ms2_reach [expr {$ms2_dx + $ms2_hx + $pocket + $outer}]
set ms2_clear [expr {$n_x2 + 0.6 + $ms2_dx + $ms2_in + $spine}]
set ms2_c [on_grid [expr {max($sub_m_east + $gap + $ms2_reach, $ms2_clear)}]]
set ms2_y [on_grid [expr {$r2_y - max($r2_hi, $cc_hy) - $gap - $outer - $pocket - $ms2_hy}]]
set ms2a_x [expr {$ms2_c - $ms2_dx}]
set ms2b_x [expr {$ms2_c + $ms2_dx}]
place MS2A $ms2a_x $ms2_y $ms2_hx $ms2_hy
place MS2B $ms2b_x $ms2_y $ms2_hx $ms2_hy
set ms2_fw [expr {double($ms2_w) / $ms2_nf}]
lassign [strap_switch $ms2a_x $ms2_y $ms2_nf $ms2_fw $ms2_hx $ms2_combs gb] ms2_lo ms2_hi strap(MS2A)
lassign [strap_switch $ms2b_x $ms2_y $ms2_nf $ms2_fw $ms2_hx $ms2_combs gb] ms2_lo ms2_hi strap(MS2B)
set b2a_box [list [expr {$ms2a_x - $ms2_hx - $pocket}] [expr {$ms2_y - $ms2_hy - $pocket}] \
    [expr {$ms2a_x + $ms2_hx + $pocket}] [expr {$ms2_y + $ms2_hy + $pocket}]]
set b2b_box [list [expr {$ms2b_x - $ms2_hx - $pocket}] [expr {$ms2_y - $ms2_hy - $pocket}] \
    [expr {$ms2b_x + $ms2_hx + $pocket}] [expr {$ms2_y + $ms2_hy + $pocket}]]
lassign [well_block [list $b2a_box $b2b_box]] dnw_s ring_s sub_s

# x up to the band, vss out to the substrate ring
set s_x1 [expr {$ms2_dx + $ms2_in}]
set s_x2 [expr {$s_x1 + $spine}]
spine_bar [expr {$ms2_c - $s_x2}] $ms2_lo [expr {$ms2_c - $s_x1}] $x_top
spine_bar [expr {$ms2_c + $s_x1}] $ms2_lo [expr {$ms2_c + $s_x2}] $ms2_hi
set sub_x [lindex $sub_s 2]
stack metal3 [expr {$sub_x - 0.15}] [expr {$ms2_lo + 0.2}] [expr {$sub_x + 0.15}] [expr {$ms2_hi - 0.2}]

# ==============================================================================
#  Gate and body resistors
# ==============================================================================

# Port row: resistors stand above the substrate ring, each over its
# terminal or one column aside. Gates leave their straps and bodies the
# top side of their rings on met2.
set rise [expr {[lindex $sub_u 3] + $tap / 2 + $gap + 1.1}]
set body_dy [expr {0.265}]
set mca_body [expr {$mca_x + $mc_hx - 1.2}]
set mcb_body [expr {-$mca_x + $mc_hx - 1.2}]
set ms1_body [expr {$ms1_hx - 1.2}]
set mc_ring [expr {$mc_hy - $body_dy}]
set ms1_ring [expr {$ms1_hy - $body_dy}]

# name, terminal x, terminal y, column, length, strap (1) or ring (0)
set port_resistors [list \
    RGPA $strap(MPA) [expr {$mp_hy + 0.5}]  $strap(MPA) $rg_l 1 \
    RBPA $mca_body   $mc_ring [expr {$strap(MCA) - $col_pitch}] $rb_l 0 \
    RGMA $strap(MCA) [expr {$mc_hy + 0.5}]  $strap(MCA) $rgm_l 1 \
    RB1  $ms1_body   $ms1_ring [expr {$ms1_strap - $col_pitch}] $rb_l 0 \
    RG1  $ms1_strap  [expr {$ms1_hy + 0.5}] $ms1_strap $rg_l 1 \
    RBPB $mcb_body   $mc_ring [expr {$strap(MCB) - $col_pitch}] $rb_l 0 \
    RGMB $strap(MCB) [expr {$mc_hy + 0.5}]  $strap(MCB) $rgm_l 1 \
    RGPB $strap(MPB) [expr {$mp_hy + 0.5}]  $strap(MPB) $rg_l 1]
foreach {name xt yt column length strapped} $port_resistors {
    if {$strapped} {
        set fw [expr {$name in {RGPA RGPB} ? $mp_fw : ($name eq "RG1" ? $ms1_fw : $mc_fw)}]
        rect metal1 [expr {$xt - 0.15}] [expr {$fw / 2}] [expr {$xt + 0.15}] [expr {$yt + 0.25}]
    }
    via_at metal2 $xt $yt
    path2 $xt $yt $xt $rise $column $rise
    via_at metal2 $column $rise
    set upper [expr {$rise + $length + 2 * $pad_reach}]
    resistor $name $column [expr {($rise + $upper) / 2}] 0.35 $length
    set far($name) [list $column $upper]
}

# MPA and MPB reach their pockets' bodies on met3 above the spines
set mp_ring [expr {$mp_hy - $body_dy}]
foreach side {1 -1} {
    set xp [expr {$side * $mpa_x + $mp_hx - 1.2}]
    set xc [expr {$side * $mca_x + $mc_hx - 1.2}]
    via_at metal3 $xp $mp_ring
    via_at metal3 $xc $mc_ring
    path3 $xp $mp_ring $xp $mc_ring $xc $mc_ring
}

# vc over the short ones, vss from the long ones to a substrate tap strip
set vc_top [expr {$rise + $rg_l + 2 * $pad_reach + 1.0}]
foreach name {RGPA RGPB} {
    lassign $far($name) xr yr
    via_at metal2 $xr $yr
    path2 $xr $yr $xr $vc_top
}
set tap_top [expr {$rise + $rb_l + 2 * $pad_reach + 2.2}]
foreach name {RBPA RGMA RB1 RBPB RGMB} {
    lassign $far($name) xr yr
    rect metal1 [expr {$xr - 0.2}] [expr {$yr - 0.2}] [expr {$xr + 0.2}] $tap_top
}
tap_strip psd psc [expr {[lindex $far(RBPA) 0] - 0.8}] [expr {$tap_top - $tap / 2}] \
    [expr {[lindex $far(RGMB) 0] + 0.8}] [expr {$tap_top + $tap / 2}]
lassign $far(RG1) vcn_x vcn_y
via_at metal1 $vcn_x $vcn_y

# MS3A and MS3B: gates and body leave above the switches on met2, which
# clears the n-tap ring's met1, and run west without crossing to RB3, RG3A
# and RG3B west of the substrate ring. RB3 stands next to the ring, which
# its lower pad meets in met1.
set top3 [expr {$ms3_y + $ms3_hy + 0.5}]
set col1 [expr {[lindex $sub_m 0] - $tap / 2 - 1.2}]
set ms3a_body [expr {-$ms3_x + $ms3_hx - 1.2}]
set ms3b_body [expr {$ms3_x + $ms3_hx - 1.2}]
set b3_y [expr {$ms3_y + $ms3_hy - $body_dy}]
set routes3 [list \
    RB3  $ms3a_body   $top3                             0 $rb_l  0 \
    RG3A $strap(MS3A) [expr {$top3 + $route_pitch}]     1 $rg3_l 1 \
    RG3B $strap(MS3B) [expr {$top3 + 2 * $route_pitch}] 2 $rg3_l 1]
foreach {name xt yr k length strapped} $routes3 {
    set column [expr {$col1 - $k * $col_pitch}]
    if {$strapped} {
        rect metal1 [expr {$xt - 0.15}] [expr {$ms3_y + $ms3_fw / 2}] [expr {$xt + 0.15}] [expr {$top3 + 0.25}]
        via_at metal2 $xt $top3
    } else {
        via_at metal2 $xt $b3_y
    }
    path2 $xt [expr {$strapped ? $top3 : $b3_y}] $xt $yr $column $yr
    via_at metal2 $column $yr
    set low3($name) [list $column [hang $name $column $yr $length]]
}
via_at metal3 $ms3a_body $b3_y
via_at metal3 $ms3b_body $b3_y
path3 $ms3a_body $b3_y $ms3b_body $b3_y
lassign $low3(RB3) xr yr
rect metal1 $xr [expr {$yr - 0.2}] [expr {[lindex $sub_m 0] + 0.185}] [expr {$yr + 0.2}]

# RDNW as equal units in series west of them
set rd_unit [expr {$rdnw_l / $rdnw_units}]
set rd_reach [expr {$rd_unit / 2 + $pad_reach}]
set col4 [expr {$col1 - 3 * $col_pitch}]
set rd_high [expr {$ms3_y + $rd_reach}]
set rd_low [expr {$ms3_y - $rd_reach}]
for {set k 0} {$k < $rdnw_units} {incr k} {
    set xk [expr {$col4 - $k * $col_pitch}]
    resistor RDNW$k $xk $ms3_y 0.35 $rd_unit
    if {$k > 0} {
        set yj [expr {$k % 2 ? $rd_low : $rd_high}]
        rect metal1 [expr {$xk - 0.2}] [expr {$yj - 0.2}] [expr {$xk + $col_pitch + 0.2}] [expr {$yj + 0.2}]
    }
}
set rd_last [expr {$col4 - ($rdnw_units - 1) * $col_pitch}]
set rd_free [expr {$rdnw_units % 2 ? $rd_low : $rd_high}]

# MS2A and MS2B: resistors hang under the substrate ring, RM under the y
# spine, which reaches its upper pad through a stack
set drop [expr {[lindex $sub_s 1] - $tap / 2 - $gap - 1.1}]
set ms2a_body [expr {$ms2a_x + $ms2_hx - 1.2}]
set ms2b_body [expr {$ms2b_x + $ms2_hx - 1.2}]
set b2_y [expr {$ms2_y - $ms2_hy + $body_dy}]
set stack_resistors [list \
    RB2A $ms2a_body    $b2_y [expr {$strap(MS2A) - $col_pitch}] $rb_l 0 \
    RG2A $strap(MS2A) [expr {$ms2_y - $ms2_hy - 0.5}] $strap(MS2A) $rg_l 1 \
    RB2B $ms2b_body    $b2_y $ms2b_body $rb_l 0 \
    RG2B $strap(MS2B) [expr {$ms2_y - $ms2_hy - 0.5}] [expr {$ms2b_body + $col_pitch}] $rg_l 1]
foreach {name xt yt column length strapped} $stack_resistors {
    if {$strapped} {
        rect metal1 [expr {$xt - 0.15}] [expr {$yt - 0.25}] [expr {$xt + 0.15}] [expr {$ms2_y - $ms2_fw / 2}]
    }
    via_at metal2 $xt $yt
    path2 $xt $yt $xt $drop $column $drop
    via_at metal2 $column $drop
    set low2($name) [list $column [hang $name $column $drop $length]]
}
spine_bar [expr {$ms2_c - $spine_low / 2}] [expr {$drop - 0.2}] [expr {$ms2_c + $spine_low / 2}] $ms2_hi
set low2(RM) [list $ms2_c [hang RM $ms2_c $drop $rm_l]]
stack metal3 [expr {$ms2_c - 0.2}] [expr {$drop - 0.2}] [expr {$ms2_c + 0.2}] [expr {$drop + 0.2}]

set vc_low [lindex $low2(RG2A) 1]
foreach name {RG2A RG2B} {
    via_at metal2 {*}$low2($name)
}
path2 [lindex $low2(RG2A) 0] $vc_low [lindex $low2(RG2B) 0] $vc_low
set tap_low [expr {[lindex $low2(RM) 1] - 2.2}]
foreach name {RB2A RM RB2B} {
    lassign $low2($name) xr yr
    rect metal1 [expr {$xr - 0.2}] $tap_low [expr {$xr + 0.2}] [expr {$yr + 0.2}]
}
tap_strip psd psc [expr {[lindex $low2(RB2A) 0] - 0.8}] [expr {$tap_low - $tap / 2}] \
    [expr {[lindex $low2(RB2B) 0] + 0.8}] [expr {$tap_low + $tap / 2}]

# ==============================================================================
#  Supply buses
# ==============================================================================

# vss on met3 and met4 down both sides, joined above and below the cell and
# to MPA, MPB and MS2B by bands as tall as their spines, so that no source
# reaches the vss port through a tap ring
set west_edge [expr {min([lindex $sub_u 0], [lindex $sub_m 0], -$row_out - 0.5, $rd_last) - $tap / 2}]
set east_edge [expr {max([lindex $sub_u 2], [lindex $sub_s 2], $row_out + 0.5, $cc_x + $cc_hx) + $tap / 2}]
set vss_w2 [expr {$west_edge - $gap}]
set vss_w1 [expr {$vss_w2 - $spine}]
set vss_e1 [expr {$east_edge + $gap}]
set vss_e2 [expr {$vss_e1 + $spine}]
set join_hi [expr {$tap_top + $tap / 2 + $gap + $spine}]
set join_lo [expr {$tap_low - $tap / 2 - $gap - $spine}]
spine_bar $vss_w1 $join_lo $vss_w2 $join_hi
spine_bar $vss_e1 $join_lo $vss_e2 $join_hi
spine_bar $vss_w1 [expr {$join_hi - $spine}] $vss_e2 $join_hi
spine_bar $vss_w1 $join_lo $vss_e2 [expr {$join_lo + $spine}]
spine_bar $vss_w1 $mp_lo $vss_x2 $mp_hi
spine_bar [expr {-$vss_x2}] $mp_lo $vss_e2 $mp_hi
spine_bar [expr {$ms2_c + $s_x1}] $ms2_lo $vss_e2 $ms2_hi

# Substrate rings and tap strips on met2 feeders
set vss_wx [expr {($vss_w1 + $vss_w2) / 2}]
set vss_ex [expr {($vss_e1 + $vss_e2) / 2}]
via_at metal2 [lindex $sub_m 0] $ms3_y
feed $vss_wx [lindex $sub_m 0] $ms3_y
via_at metal2 [lindex $far(RBPA) 0] $tap_top
feed $vss_wx [lindex $far(RBPA) 0] $tap_top
via_at metal2 [lindex $low2(RB2B) 0] $tap_low
feed $vss_ex [lindex $low2(RB2B) 0] $tap_low

# vdd and dnw west of the vss bus, vc east of it
set dnw_x [expr {$vss_w1 - $gap - $bus / 2}]
set vdd_x [expr {$dnw_x - $bus_pitch}]
set vc_x [expr {$vss_e2 + $gap + $bus / 2}]

foreach name {RG3A RG3B} {
    lassign $low3($name) xr yr
    via_at metal2 $xr $yr
    feed $vdd_x $xr $yr
}
via_at metal2 $col4 $rd_high
path2 $col4 $rd_high $col4 [expr {$rd_high + 1.0}]
feed $vdd_x $col4 [expr {$rd_high + 1.0}]
bus_line $vdd_x [lindex $low3(RG3B) 1] $rd_high

via_at metal2 $rd_last $rd_free
feed $dnw_x $rd_last $rd_free

feed $vc_x [lindex $far(RGPA) 0] $vc_top
feed $vc_x [lindex $low2(RG2A) 0] $vc_low
bus_line $vc_x $vc_top $vc_low

# dnw from the west side of the port and b3 rings; the shunt ring joins
# the b3 ring across the gap between them
set dnw_u_y [expr {($mp_hy + $port_hy) / 2}]
set dnw_m_y [expr {$rd_low - 2.0}]
foreach ring [list $ring_u $ring_m] yf [list $dnw_u_y $dnw_m_y] {
    ring_via [lindex $ring 0] $yf
    feed $dnw_x [lindex $ring 0] $yf
}
bus_line $dnw_x $dnw_u_y $dnw_m_y
ring_via [lindex $ring_m 2] $ms2_y
ring_via [lindex $ring_s 0] $ms2_y
path2 [lindex $ring_m 2] $ms2_y [lindex $ring_s 0] $ms2_y

# ==============================================================================
#  Ports
# ==============================================================================

pin a   metal3 [expr {($a_x1 + $a_x2) / 2}] 0
pin b   metal3 [expr {-($a_x1 + $a_x2) / 2}] 0
pin vc  metal3 $vc_x [expr {($vc_top + $vc_low) / 2}]
pin vcn metal1 $vcn_x $vcn_y
pin vdd metal3 $vdd_x $rd_high
pin vss metal3 [expr {$ms2_c + ($s_x1 + $s_x2) / 2}] $ms2_y
pin b1  metal1 $ms1_body $ms1_ring
pin b2a metal1 $ms2a_body $b2_y
pin b2b metal1 $ms2b_body $b2_y
pin b3  metal1 $ms3b_body $b3_y
pin bpa metal1 $mca_body $mc_ring
pin bpb metal1 $mcb_body $mc_ring
pin dnw metal3 $dnw_x $dnw_m_y

gds write atten_8t
quit -noprompt
