# ==============================================================================
#  atten_8.tcl  8 dB switched T section layout
# ==============================================================================

# Device sizes in um (total widths, finger counts, resistor lengths)
set fet_l       0.15
set ms1_w       400
set ms1_nf      8
set ms2_w       640
set ms2_nf      8
set r1_units    6
set r1_l        0.940
set r2_units    4
set r2_l        1.500
set cc_side     18.26
set rg_l        2.25
set rb_l        20.56
set rm_l        20.56
set rdnw_l      26.8
set rdnw_units  2

# Wiring in um
set rf_width    6.4
set spine       6.0
set y_spine     11.0
set comb        3.0
set ms1_combs   2
set ms2_combs   3
set pocket      0.6
set wall        2.6
set well_out    0.5
set ring_gap    1.5
set tap         0.6
set gap         2.0
set route       0.4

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

set cell atten_8
load $cell -silent
snap internal

source [file join [file dirname [info script]] lib draw.tcl]

# ==============================================================================
#  Drawing helpers of this cell
# ==============================================================================

proc switch_fet {name x y width fingers body_side} {
    global fet_l
    set parameters [list w [expr {double($width) / $fingers}] l $fet_l nf $fingers]
    lappend parameters viagl 0 viagr 0 viagt 0 viagb 0 via$body_side 100

    # Body ring contacted on the top and west sides only, which keeps every
    # finger within the tap distance of LU.2.1 and the body mesh small
    lappend parameters grc 0 gbc 0 full_metal 0
    device sky130_fd_pr__nfet_01v8 $name $x $y $parameters
}

# met2 path through the given points, one segment at a time
proc path2 {args} {
    global route
    set h [expr {$route / 2}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect metal2 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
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
proc strap_switch {x y fingers finger_w half_w combs} {
    global sd_pitch comb
    set half_l [expr {$finger_w / 2}]
    set pitch [expr {$finger_w / (2 * $combs)}]
    set bottom [expr {$y - $half_l + ($pitch - $comb) / 2}]
    set top [expr {$y + $half_l - ($pitch - $comb) / 2}]
    set spine_in [expr {$half_w + 0.45}]
    set last [expr {$fingers * $sd_pitch / 2}]

    # combs, each reaching its own strips through short via stacks
    for {set f 0} {$f < 2 * $combs} {incr f} {
        set y1 [expr {$bottom + $f * $pitch}]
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

    # gate bars and strap
    set strap_x [gate_strap $x $y $half_w $half_l $last]
    return [list $bottom $top $strap_x $spine_in]
}

# ==============================================================================
#  Switches in the deep n-well
# ==============================================================================

lassign [switch_fet MS1 0 0 $ms1_w $ms1_nf gt] ms1_hx ms1_hy
lassign [switch_fet MS2A 0 0 $ms2_w $ms2_nf gt] ms2_hx ms2_hy
set column_hx [expr {max($ms1_hx, $ms2_hx) + $pocket}]
set ms2a_y [expr {-$ms1_hy - 2 * $pocket - $wall - $ms2_hy}]
set ms2b_y [expr {$ms2a_y - 2 * ($ms2_hy + $pocket) - $wall}]
place MS2A 0 $ms2a_y $ms2_hx $ms2_hy
switch_fet MS2B 0 $ms2b_y $ms2_w $ms2_nf gt

# Deep n-well, n-well ring and walls, pockets
set dnw_x [expr {$column_hx + $wall}]
set dnw_top [expr {$ms1_hy + $pocket + $wall}]
set dnw_bottom [expr {$ms2b_y - $ms2_hy - $pocket - $wall}]
rect dnwell [expr {-$dnw_x}] $dnw_bottom $dnw_x $dnw_top
rect nwell [expr {-$dnw_x - $well_out}] [expr {$dnw_bottom - $well_out}] \
    [expr {$dnw_x + $well_out}] [expr {$dnw_top + $well_out}]
foreach {yc hy} [list 0 $ms1_hy $ms2a_y $ms2_hy $ms2b_y $ms2_hy] {
    box [format %.3f [expr {-$column_hx}]]um [format %.3f [expr {$yc - $hy - $pocket}]]um \
        [format %.3f $column_hx]um [format %.3f [expr {$yc + $hy + $pocket}]]um
    erase nwell
}

# n-taps along the ring and walls, tied in li
set ring_x [expr {$dnw_x - ($wall - $well_out) / 2}]
set ring_top [expr {$dnw_top - ($wall - $well_out) / 2}]
set ring_bottom [expr {$dnw_bottom + ($wall - $well_out) / 2}]
tap_ring nsd nsc [expr {-$ring_x}] $ring_bottom $ring_x $ring_top 0
set wall1_y [expr {-$ms1_hy - $pocket - $wall / 2}]
set wall2_y [expr {$ms2a_y - $ms2_hy - $pocket - $wall / 2}]
foreach yc [list $wall1_y $wall2_y] {
    tap_strip nsd nsc [expr {-$ring_x + $tap / 2}] [expr {$yc - $tap / 2}] [expr {$ring_x - $tap / 2}] [expr {$yc + $tap / 2}] 0
}

# Substrate ring to vss
set sub_x [expr {$dnw_x + $well_out + $ring_gap + $tap / 2}]
set sub_top [expr {$dnw_top + $well_out + $ring_gap + $tap / 2}]
set sub_bottom [expr {$dnw_bottom - $well_out - $ring_gap - $tap / 2}]
tap_ring psd psc [expr {-$sub_x}] $sub_bottom $sub_x $sub_top 1

# Fingers, combs and gate straps
set ms1_fw [expr {double($ms1_w) / $ms1_nf}]
set ms2_fw [expr {double($ms2_w) / $ms2_nf}]
lassign [strap_switch 0 0 $ms1_nf $ms1_fw $ms1_hx $ms1_combs] ms1_lo ms1_hi ms1_strap spine_in
lassign [strap_switch 0 $ms2a_y $ms2_nf $ms2_fw $ms2_hx $ms2_combs] ms2a_lo ms2a_hi ms2a_strap spine_in2
lassign [strap_switch 0 $ms2b_y $ms2_nf $ms2_fw $ms2_hx $ms2_combs] ms2b_lo ms2b_hi ms2b_strap spine_in2

# Spines: a and b across MS1, x and vss west of the stack, y along its east
set spine_out [expr {$spine_in + $spine}]
rect metal3 [expr {-$spine_out}] $ms1_lo [expr {-$spine_in}] $ms1_hi
rect metal3 $spine_in $ms1_lo $spine_out $ms1_hi
rect metal3 [expr {-$spine_out}] $ms2a_lo [expr {-$spine_in2}] $ms2a_hi
rect metal3 [expr {-$spine_out}] $ms2b_lo [expr {-$spine_in2}] $ms2b_hi
set y_out [expr {$spine_in2 + $y_spine}]

# The y spine's met3 stops short of the substrate ring and only its met4
# crosses it, which keeps the ring's met1 away from y.
set y_m3_out [expr {$sub_x - 0.8}]
rect metal3 $spine_in2 $ms2b_lo $y_m3_out $ms2a_hi
rect metal4 [expr {$spine_in2 + 0.3}] [expr {$ms2b_lo + 0.3}] [expr {$y_out - 0.3}] [expr {$ms2a_hi - 0.3}]
for {set yv [expr {$ms2b_lo + 0.6}]} {$yv < $ms2a_hi - 1.2} {set yv [expr {$yv + 4.0}]} {
    rect via3 [expr {$spine_in2 + 0.6}] $yv [expr {$y_m3_out - 0.6}] [expr {$yv + 2.0}]
}

# vss spine down to the substrate ring
stack metal3 [expr {-$sub_x - 0.15}] [expr {$ms2b_lo + 0.2}] [expr {-$sub_x + 0.15}] [expr {$ms2b_hi - 0.2}]

# ==============================================================================
#  Series arm
# ==============================================================================

# R1 rows with their pads: a and b up to met3, m down the other end up to met4
set rf_half [expr {$rf_width / 2}]
set r1_y [expr {-$rf_half + $r1_l / 2 - 0.45}]
unit_row R1A [expr {-$spine_out - $gap}] -1 $r1_y $r1_l $r1_units metal3 metal4
lassign [unit_row R1B [expr {$spine_out + $gap}] 1 $r1_y $r1_l $r1_units metal3 metal4] r1_x r1_hx r1_hy

# RF path on met3 from each row's outer pads to its spine
rect metal3 [expr {-$r1_x - $r1_hx}] [expr {-$rf_half}] [expr {-$spine_in}] $rf_half
rect metal3 $spine_in [expr {-$rf_half}] [expr {$r1_x + $r1_hx}] $rf_half

# Node m on met4 under both rows
lassign [pad_span $r1_l] pad_lo
set m_top [expr {$r1_y - $pad_lo}]
set m_bottom [expr {$m_top - 6.0}]
rect metal4 [expr {-$r1_x - $r1_hx}] $m_bottom [expr {$r1_x + $r1_hx}] $m_top

# ==============================================================================
#  Shunt arm
# ==============================================================================

# Cc against the x spine, R2 beside it
set cc_hx [expr {$cc_side / 2 + $mim_reach_x}]
set cc_hy [expr {$cc_side / 2 + $mim_reach_y}]
set cc_x [expr {-$spine_out - $cc_hx}]
set cc_y [expr {$ms2a_hi - $cc_hy}]
device sky130_fd_pr__cap_mim_m3_1 CC $cc_x $cc_y [list w $cc_side l $cc_side]

# R2 row with its pads: m up to met4, x down the other end up to met3
set r2_y $cc_y
lassign [unit_row R2 [expr {$cc_x - $cc_hx - $gap}] -1 $r2_y $r2_l $r2_units metal4 metal3] r2_x r2_hx r2_hy
lassign [pad_span $r2_l] pad2_lo pad2_hi

# x: R2's lower pads to the Cc bottom plate, which meets the x spine
rect metal3 [expr {$r2_x - $r2_hx + 0.5}] [expr {$r2_y - $pad2_hi + 0.05}] \
    [expr {$cc_x - $cc_hx + 0.2}] [expr {$r2_y - $pad2_lo - 0.05}]

# m: from the bar down over R2's upper pads and the Cc top plate
set plate_west [expr {$cc_x - $mim_offset - $cc_side / 2 + $mim_inset}]
set plate_east [expr {$cc_x - $mim_offset + $cc_side / 2 - $mim_inset}]
set plate_south [expr {$cc_y - $cc_side / 2 + $mim_inset}]
rect metal4 [expr {$r2_x - $r2_hx + 0.5}] [expr {$r2_y + $pad2_lo + 0.05}] $plate_east $m_top
rect metal4 $plate_west $plate_south $plate_east $m_top

# ==============================================================================
#  Gate and body resistors
# ==============================================================================

set east [expr {$sub_x + $tap / 2 + 1.2}]


set col_pitch 2.6
set rb_reach [expr {$rb_l / 2 + $pad_reach}]
set rg_reach [expr {$rg_l / 2 + $pad_reach}]
set rm_reach [expr {$rm_l / 2 + $pad_reach}]

# MS1: RG1 and RB1 above R1B, turned along the RF path. The gate leaves
# the strap on met2, the body leaves the top of the ring on met2.
set ring_top_y [expr {$ms1_hy - 0.265}]
set body_x [expr {$ms1_hx - 1.2}]
set rg1_y [expr {$ms1_hy + 0.3}]
lassign [resistor RG1 0 0 0.35 $rg_l 1 1] rg_hx rg_hy
set rg1_x [expr {$east + $rg_hx}]
place RG1 $rg1_x $rg1_y $rg_hx $rg_hy
set rb1_y [expr {$rg1_y + 2 * $rg_hy + 0.8}]
lassign [resistor RB1 0 0 0.35 $rb_l 1 1] rb_hx rb_hy
set rb1_x [expr {$east + $rb_hx}]
place RB1 $rb1_x $rb1_y $rb_hx $rb_hy

rect metal1 [expr {$ms1_strap - 0.15}] [expr {$ms1_fw / 2}] [expr {$ms1_strap + 0.15}] [expr {$rg1_y + 0.25}]
via_at metal2 $ms1_strap $rg1_y
via_at metal2 [expr {$rg1_x - $rg_reach}] $rg1_y
path2 $ms1_strap $rg1_y [expr {$rg1_x - $rg_reach}] $rg1_y

via_at metal2 $body_x $ring_top_y
via_at metal2 [expr {$rb1_x + $rb_reach}] $rb1_y
path2 $body_x $ring_top_y $body_x $rb1_y [expr {$rb1_x + $rb_reach}] $rb1_y
rect metal1 [expr {$sub_x - 0.185}] [expr {$rb1_y - 0.2}] [expr {$rb1_x - $rb_reach}] [expr {$rb1_y + 0.2}]

# MS2A and MS2B: RB in the first column, RG and RM in the second, vc on
# met2 in the third
set col1 [expr {$east + $rb_hy}]
set col2 [expr {$col1 + $col_pitch}]
set col3 [expr {$col2 + $col_pitch}]
set ms2_ring_top [expr {$ms2_hy - 0.265}]
set body2_x [expr {$ms2_hx - 1.2}]
foreach {name yc strap} [list A $ms2a_y $ms2a_strap B $ms2b_y $ms2b_strap] {
    set body_y [expr {$yc + $ms2_ring_top}]
    set rb_y [expr {$body_y - $rb_reach}]
    resistor RB2$name $col1 $rb_y 0.35 $rb_l
    via_at metal2 $body2_x $body_y
    via_at metal2 $col1 $body_y
    path2 $body2_x $body_y $col1 $body_y
    set tie_y [expr {$rb_y - $rb_reach}]
    rect metal1 [expr {$sub_x - 0.185}] [expr {$tie_y - 0.2}] $col1 [expr {$tie_y + 0.2}]

    set rg_y [expr {$yc + $rg_reach}]
    resistor RG2$name $col2 $rg_y 0.35 $rg_l
    via_at metal2 $strap $yc
    via_at metal2 $col2 $yc
    path2 $strap $yc $col2 $yc
    set vc_y($name) [expr {$rg_y + $rg_reach}]
    via_at metal2 $col2 $vc_y($name)
    path2 $col2 $vc_y($name) $col3 $vc_y($name)
}
path2 $col3 $vc_y(A) $col3 $vc_y(B)

# RM from the y spine's met4 to vss, under the spine between RG2A and
# RG2B. Its stack is 0.4 um square, because a smaller via3 box gets no cut
# in the GDS.
set rm_y [expr {$ms2a_y - 2.4 - $rm_reach - 1.86}]
resistor RM $col2 $rm_y 0.35 $rm_l
set rm_top [expr {$rm_y + $rm_reach}]
stack metal4 [expr {$col2 - 0.2}] [expr {$rm_top - 0.2}] [expr {$col2 + 0.2}] [expr {$rm_top + 0.2}]
set rm_tie [expr {$rm_y - $rm_reach}]
via_at metal2 $col2 $rm_tie
via_at metal2 $sub_x $rm_tie
path2 $col2 $rm_tie $sub_x $rm_tie

# RDNW as equal units in series, folded east of the rest and below R1B
set rd_unit [expr {$rdnw_l / $rdnw_units}]
set rd_reach [expr {$rd_unit / 2 + $pad_reach}]
set col4 [expr {$col3 + $col_pitch}]
set rd_top [expr {$r1_y - $r1_hy - 1.0}]
set rd_y [expr {$rd_top - $rd_reach - 1.86}]
set rd_high [expr {$rd_y + $rd_reach}]
set rd_low [expr {$rd_y - $rd_reach}]
for {set k 0} {$k < $rdnw_units} {incr k} {
    set xk [expr {$col4 + $k * $col_pitch}]
    resistor RDNW$k $xk $rd_y 0.35 $rd_unit
    if {$k > 0} {
        set yj [expr {$k % 2 ? $rd_low : $rd_high}]
        rect metal1 [expr {$xk - $col_pitch - 0.2}] [expr {$yj - 0.2}] [expr {$xk + 0.2}] [expr {$yj + 0.2}]
    }
}
set rd_last [expr {$col4 + ($rdnw_units - 1) * $col_pitch}]
set rd_free [expr {$rdnw_units % 2 ? $rd_low : $rd_high}]

# dnw: RDNW's free end to an n-tap on the ring, above the vc line
set dnw_y [expr {$vc_y(A) + 2.0}]
via_at metal2 $rd_last $rd_free
path2 $rd_last $rd_free $rd_last $dnw_y $ring_x $dnw_y
rect viali [expr {$ring_x - 0.085}] [expr {$dnw_y - 0.3}] [expr {$ring_x + 0.085}] [expr {$dnw_y + 0.3}]
rect metal1 [expr {$ring_x - 0.185}] [expr {$dnw_y - 0.4}] [expr {$ring_x + 0.185}] [expr {$dnw_y + 0.4}]
via_at metal2 $ring_x $dnw_y

# ==============================================================================
#  Ports
# ==============================================================================

via_at metal1 [expr {$rg1_x + $rg_reach}] $rg1_y
via_at metal1 $col4 $rd_high

pin a   metal3 [expr {-$spine_out - 0.5}] 0
pin b   metal3 [expr {$spine_out + 0.5}] 0
pin vc  metal2 $col3 [expr {($vc_y(A) + $vc_y(B)) / 2}]
pin vcn metal1 [expr {$rg1_x + $rg_reach}] $rg1_y
pin vdd metal1 $col4 $rd_high
pin vss metal3 [expr {-$spine_out + 0.5}] $ms2b_y
pin b1  metal1 $body_x $ring_top_y
pin b2a metal1 $body2_x [expr {$ms2a_y + $ms2_ring_top}]
pin b2b metal1 $body2_x [expr {$ms2b_y + $ms2_ring_top}]
pin dnw metal1 $ring_x $dnw_y

gds write atten_8
quit -noprompt
