# ==========================================================================
# phase_equation.tcl   first-order Cc of each section at 2 GHz
# ==========================================================================

set z0 50.0

# Switched T: Cc that gives the attenuating state the reference-state phase
proc switched_t_cc {r1 r2 bridge shunt} {
    global z0
    set y0 [expr {1.0 / $z0}]
    set g2 [expr {1.0 / $r2}]
    set b0 [expr {2.0 * $r1 + $r1 * $r1 * $g2}]
    set a0 [expr {1.0 + $r1 * $g2}]
    set outer [expr {$y0 * $b0 + $a0 + 1.0}]
    set inner [expr {$y0 * $b0 + $r1 * $g2}]
    set lead [expr {$bridge * $b0 * (1.0 - 2.0 / $outer)}]
    set lag_ref [expr {$z0 * $shunt / 2.0}]
    set per_farad [expr {$r1 * ($y0 * $r1 + 1.0) / $inner + $r1 * ($y0 * $r1 + 1.0) / $outer - $r1 * $r1 / $b0}]
    return [expr {($lead + $lag_ref) / $per_farad}]
}

# Shunt T: Cc whose lag matches the off stack's
proc shunt_t_cc {r2 switch shunt} {
    global z0
    set share [expr {($r2 + $switch) / $r2}]
    return [expr {$shunt * (1.0 + $z0 / (2.0 * $r2)) * $share * $share}]
}

# Section values
# name      R1 (ohm)  R2 (ohm)  bridge Coff (F)  stack Coff (F)  stack Ron (ohm)
set sections {
    atten_2    6.44     190.8    90.5e-15         59.5e-15        11.0
    atten_4   12.11      97.2    90.5e-15        123.0e-15         5.1
    atten_8   22.57      44.1    90.5e-15        258.0e-15         2.4
    atten_0p5  0.0      366.5    0.0              32.5e-15        20.5
    atten_1    0.0      178.2    0.0              62.3e-15        10.2
}

puts [format "%-10s %10s" cell cc_ff]
foreach {name r1 r2 bridge shunt switch} $sections {
    if {$r1 > 0} {
        set cc [switched_t_cc $r1 $r2 $bridge $shunt]
    } else {
        set cc [shunt_t_cc $r2 $switch $shunt]
    }
    puts [format "%-10s %10.1f" $name [expr {$cc * 1e15}]]
}
