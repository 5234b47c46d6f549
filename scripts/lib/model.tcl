# ==============================================================================
#  model.tcl  lumped section model: fit, cards and comparison
# ==============================================================================
#
# Each section is a pi of R, L and C in each state, the form of
# model/atten_series.va and model/atten_shunt.va:
#
#   arm      Y = g + jw c + jw cs / (1 + jw rs cs)
#   bridge   Y = jw cab + 1 / (rab + jw lab)
#
# An ideal T of series R1 and shunt Y2 has exactly this form, with the
# bridge 1 / (2 R1 + R1^2 Y2) and each arm 1 / (R1 + 2 / Y2). A shunt
# section is one arm. Complex values are {re im} pairs, as in metrics.tcl.

namespace eval model {
    variable pi [expr {acos(-1.0)}]
    variable z0 50.0
}

# ------------------------------------------------------------------------------
#  Complex arithmetic
# ------------------------------------------------------------------------------

proc model::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc model::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc model::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::scale {a k} {
    lassign $a ar ai
    return [list [expr {$ar * $k}] [expr {$ai * $k}]]
}

proc model::abs2 {a} {
    lassign $a ar ai
    return [expr {$ar * $ar + $ai * $ai}]
}

# ------------------------------------------------------------------------------
#  Two-ports
# ------------------------------------------------------------------------------

# Y of a two-port from its S at one frequency, as {y11 y12 y21 y22}.
proc model::s_to_y {s11 s12 s21 s22} {
    variable z0
    set one {1.0 0.0}
    set p11 [model::add $one $s11]
    set m11 [model::sub $one $s11]
    set p22 [model::add $one $s22]
    set m22 [model::sub $one $s22]
    set s12s21 [model::mul $s12 $s21]
    set delta [model::scale [model::sub [model::mul $p11 $p22] $s12s21] $z0]
    return [list \
        [model::div [model::add [model::mul $m11 $p22] $s12s21] $delta] \
        [model::div [model::scale $s12 -2.0] $delta] \
        [model::div [model::scale $s21 -2.0] $delta] \
        [model::div [model::add [model::mul $p11 $m22] $s12s21] $delta]]
}

# S21 of a pi of arms ya, yb and bridge yab between z0 ports.
proc model::pi_s21 {ya yb yab} {
    variable z0
    set one {1.0 0.0}
    set y11 [model::scale [model::add $ya $yab] $z0]
    set y22 [model::scale [model::add $yb $yab] $z0]
    set y21 [model::scale $yab [expr {-$z0}]]
    set delta [model::sub [model::mul [model::add $one $y11] [model::add $one $y22]] \
        [model::mul $y21 $y21]]
    return [model::div [model::scale $y21 -2.0] $delta]
}

# S21 of a shunt admittance across a z0 line.
proc model::shunt_s21 {y} {
    variable z0
    return [model::div {2.0 0.0} [model::add {2.0 0.0} [model::scale $y $z0]]]
}

# Admittance of a one-port from its reflection.
proc model::shunt_y {s11} {
    variable z0
    set one {1.0 0.0}
    return [model::div [model::sub $one $s11] [model::scale [model::add $one $s11] $z0]]
}

# ------------------------------------------------------------------------------
#  Element equations
# ------------------------------------------------------------------------------

proc model::omega {frequency} {
    variable pi
    return [expr {2.0 * $pi * $frequency}]
}

proc model::arm_y {elements frequency} {
    set w [model::omega $frequency]
    dict with elements {}
    set series [model::div [list 0.0 [expr {$w * $cs}]] [list 1.0 [expr {$w * $rs * $cs}]]]
    return [model::add [list $g [expr {$w * $c}]] $series]
}

proc model::bridge_y {elements frequency} {
    set w [model::omega $frequency]
    dict with elements {}
    return [model::add [list 0.0 [expr {$w * $cab}]] \
        [model::div {1.0 0.0} [list $rab [expr {$w * $lab}]]]]
}

# ------------------------------------------------------------------------------
#  Least squares
# ------------------------------------------------------------------------------

# Least squares of A x = b by modified Gram-Schmidt, columns given as lists.
# Columns are scaled to unit length first, because the admittance columns
# (1, w, w/(1 + jw tau)) differ by ten decades. Returns {} when the columns
# are dependent.
proc model::lstsq {columns b} {
    set count [llength $columns]
    set q {}
    set norms {}
    foreach column $columns {
        set norm [expr {sqrt([model::dot $column $column])}]
        if {$norm == 0.0} {
            return {}
        }
        lappend norms $norm
        lappend q [lmap value $column {expr {$value / $norm}}]
    }
    set r [lrepeat $count [lrepeat $count 0.0]]
    for {set k 0} {$k < $count} {incr k} {
        set v [lindex $q $k]
        for {set i 0} {$i < $k} {incr i} {
            set qi [lindex $q $i]
            set dot [model::dot $qi $v]
            lset r $i $k $dot
            set v [lmap a $v c $qi {expr {$a - $dot * $c}}]
        }
        set length [expr {sqrt([model::dot $v $v])}]
        if {$length < 1e-12} {
            return {}
        }
        lset r $k $k $length
        lset q $k [lmap a $v {expr {$a / $length}}]
    }
    set y [lmap column $q {model::dot $column $b}]
    set x [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $y $k]
        for {set j [expr {$k + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $r $k $j] * [lindex $x $j]}]
        }
        lset x $k [expr {$sum / [lindex $r $k $k]}]
    }
    return [lmap value $x norm $norms {expr {$value / $norm}}]
}

proc model::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Least squares with every unknown at or above zero, by trying each subset
# of free unknowns (three at most). Returns {x cost}.
proc model::nonnegative_lstsq {columns b} {
    set count [llength $columns]
    set best {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set free {}
        for {set k 0} {$k < $count} {incr k} {
            if {$mask & (1 << $k)} {
                lappend free $k
            }
        }
        set x [lrepeat $count 0.0]
        if {[llength $free] > 0} {
            set solution [model::lstsq [lmap k $free {lindex $columns $k}] $b]
            if {$solution eq "" || [tcl::mathfunc::min {*}$solution] < 0.0} {
                continue
            }
            foreach k $free value $solution {
                lset x $k $value
            }
        }
        set residual $b
        foreach column $columns value $x {
            set residual [lmap r $residual c $column {expr {$r - $value * $c}}]
        }
        set cost [model::dot $residual $residual]
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $x $cost]
        }
    }
    return $best
}

# Minimum of a command prefix on [low, high] by golden section, {x cost}.
proc model::golden {command low high {steps 60}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    return [expr {$fc < $fd ? [list $c $fc] : [list $d $fd]}]
}

# Grid search, then golden section between the best point's neighbours.
proc model::search {command low high count} {
    set grid {}
    set costs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$low + ($high - $low) * $k / ($count - 1.0)}]
        lappend grid $x
        lappend costs [{*}$command $x]
    }
    set best [lsearch -exact -real $costs [tcl::mathfunc::min {*}$costs]]
    set from [lindex $grid [expr {max($best - 1, 0)}]]
    set to [lindex $grid [expr {min($best + 1, $count - 1)}]]
    return [model::golden $command $from $to]
}

# ------------------------------------------------------------------------------
#  Fits
# ------------------------------------------------------------------------------

proc model::check_band {frequencies admittances} {
    if {[llength $frequencies] < 4 || [llength $frequencies] != [llength $admittances]} {
        error "a fit needs at least four frequencies, one admittance each"
    }
    foreach frequency $frequencies y $admittances {
        lassign $y re im
        if {[catch {expr {$frequency > 0.0 && abs($re) < 1e300 && abs($im) < 1e300}} finite]
                || !$finite} {
            error "a fit was given a value that is not finite ($frequency Hz, $y)"
        }
    }
}

# Rows of a complex linear model: real parts, then imaginary parts.
proc model::split {values} {
    return [concat [lmap z $values {lindex $z 0}] [lmap z $values {lindex $z 1}]]
}

# Arm cost at one time constant (log10 seconds), {x cost}.
proc model::arm_solve {frequencies admittances log_tau} {
    set tau [expr {10.0 ** $log_tau}]
    set ones {}
    set caps {}
    set series {}
    foreach frequency $frequencies {
        set w [model::omega $frequency]
        lappend ones {1.0 0.0}
        lappend caps [list 0.0 $w]
        lappend series [model::div [list 0.0 $w] [list 1.0 [expr {$w * $tau}]]]
    }
    return [model::nonnegative_lstsq \
        [list [model::split $ones] [model::split $caps] [model::split $series]] \
        [model::split $admittances]]
}

proc model::arm_cost {frequencies admittances log_tau} {
    return [lindex [model::arm_solve $frequencies $admittances $log_tau] 1]
}

# Elements g, c, cs and rs of an arm, each at or above zero. For a fixed
# time constant tau = rs cs the arm is linear in g, c and cs, so tau alone
# is searched, on a log scale from 1 fs to 10 ns.
proc model::fit_arm {frequencies admittances} {
    model::check_band $frequencies $admittances
    lassign [model::search [list model::arm_cost $frequencies $admittances] -15.0 -8.0 71] \
        log_tau
    lassign [model::arm_solve $frequencies $admittances $log_tau] x
    lassign $x g c cs
    set rs [expr {$cs > 0.0 ? 10.0 ** $log_tau / $cs : 0.0}]
    return [dict create g $g c $c cs $cs rs $rs]
}

# Bridge series branch at one cab, {x cost}. z = 1/(y - jw cab) is linear in
# rab and lab; weighting it by |y - jw cab|^2 makes its error an admittance
# error.
proc model::bridge_solve {frequencies admittances cab} {
    set columns_r {}
    set columns_l {}
    set rows {}
    set rests {}
    foreach frequency $frequencies y $admittances {
        set w [model::omega $frequency]
        set rest [model::sub $y [list 0.0 [expr {$w * $cab}]]]
        set weight [model::abs2 $rest]
        if {$weight == 0.0} {
            return [list {0.0 0.0} Inf]
        }
        lappend columns_r [list $weight 0.0]
        lappend columns_l [list 0.0 [expr {$w * $weight}]]
        lappend rows [model::scale [model::div {1.0 0.0} $rest] $weight]
    }
    lassign [model::nonnegative_lstsq [list [model::split $columns_r] [model::split $columns_l]] \
        [model::split $rows]] x
    lassign $x rab lab
    if {$rab <= 0.0 && $lab <= 0.0} {
        return [list $x Inf]
    }
    set cost 0.0
    foreach frequency $frequencies y $admittances {
        set fitted [model::bridge_y [dict create cab $cab rab $rab lab $lab] $frequency]
        set cost [expr {$cost + [model::abs2 [model::sub $fitted $y]]}]
    }
    return [list $x $cost]
}

proc model::bridge_cost {frequencies admittances cab} {
    return [lindex [model::bridge_solve $frequencies $admittances $cab] 1]
}

# Elements cab, rab and lab of a bridge, each at or above zero. The search
# for cab runs to ten times |y|/w, because the series branch takes back
# some of the bridge's susceptance.
proc model::fit_bridge {frequencies admittances} {
    model::check_band $frequencies $admittances
    set top 0.0
    foreach frequency $frequencies y $admittances {
        set top [expr {max($top, sqrt([model::abs2 $y]) / [model::omega $frequency])}]
    }
    set top [expr {10.0 * $top + 1e-15}]
    lassign [model::search [list model::bridge_cost $frequencies $admittances] 0.0 $top 401] \
        cab cost
    if {$cost == Inf} {
        error "the bridge fit found no finite answer"
    }
    lassign [model::bridge_solve $frequencies $admittances $cab] x
    lassign $x rab lab
    return [dict create cab $cab rab $rab lab $lab]
}

# Arms and bridge of a two-port from its S-parameters, lists over frequency.
# The bridge is the mean of -Y12 and -Y21, since the pi is reciprocal.
proc model::fit_series {frequencies s11 s12 s21 s22} {
    set arm_a {}
    set arm_b {}
    set bridge {}
    foreach a $s11 b $s12 c $s21 d $s22 {
        lassign [model::s_to_y $a $b $c $d] y11 y12 y21 y22
        set yab [model::scale [model::add $y12 $y21] -0.5]
        lappend bridge $yab
        lappend arm_a [model::sub $y11 $yab]
        lappend arm_b [model::sub $y22 $yab]
    }
    return [dict create \
        a [model::fit_arm $frequencies $arm_a] \
        b [model::fit_arm $frequencies $arm_b] \
        ab [model::fit_bridge $frequencies $bridge]]
}

proc model::series_s21 {elements frequency} {
    return [model::pi_s21 [model::arm_y [dict get $elements a] $frequency] \
        [model::arm_y [dict get $elements b] $frequency] \
        [model::bridge_y [dict get $elements ab] $frequency]]
}

# Largest differences of two sets of S21 over frequency, {dB degrees}.
proc model::s21_error {fitted simulated} {
    variable pi
    set worst_db 0.0
    set worst_deg 0.0
    foreach a $fitted b $simulated {
        set ratio [model::div $a $b]
        lassign $ratio re im
        set worst_db [expr {max($worst_db, abs(10.0 * log10($re * $re + $im * $im)))}]
        set worst_deg [expr {max($worst_deg, abs(atan2($im, $re) * 180.0 / $pi))}]
    }
    return [list $worst_db $worst_deg]
}

# ------------------------------------------------------------------------------
#  Model cards
# ------------------------------------------------------------------------------

# fits: section name -> {ref ELEMENTS att ELEMENTS}; a series section's
# elements hold a, b and ab, a shunt section's g, c, cs and rs.
proc model::cards {fits port_return origin} {
    set lines [list \
        "* model_params.spice   fitted section elements, generated by" \
        "* scripts/model_bench.tcl (not to be edited): $origin"]
    foreach name [lsort [dict keys $fits]] {
        set states [dict get $fits $name]
        set pairs {}
        if {[dict exists $states ref ab]} {
            set module atten_series
            foreach arm {a b} {
                foreach key {g c cs rs} {
                    foreach state {ref att} {
                        lappend pairs ${key}_${arm}_$state [dict get $states $state $arm $key]
                    }
                }
            }
            foreach key {cab rab lab} {
                foreach state {ref att} {
                    lappend pairs ${key}_$state [dict get $states $state ab $key]
                }
            }
        } else {
            set module atten_shunt
            foreach key {g c cs rs} {
                foreach state {ref att} {
                    lappend pairs ${key}_$state [dict get $states $state $key]
                }
            }
        }
        lappend lines ".model ${name}_fit $module"
        foreach {key value} $pairs {
            lappend lines [format "+ %-9s = %.8e" $key $value]
        }
    }

    # The port return is a resistor, entered as its conductance and its
    # capacitance (with the series branch's, as at low frequency).
    lappend lines [format ".param g_return = %.8e c_return = %.8e" \
        [dict get $port_return g] [expr {[dict get $port_return c] + [dict get $port_return cs]}]]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
#  Comparison
# ------------------------------------------------------------------------------

# Largest |model - reference| over the keys, and its key; both dicts.
proc model::worst_difference {model reference} {
    set keys [lsort [dict keys $reference]]
    if {[llength $keys] == 0} {
        error "no states to compare"
    }
    if {$keys ne [lsort [dict keys $model]]} {
        error "the two sets of states differ"
    }
    set worst -1.0
    set where ""
    foreach key $keys {
        set difference [expr {abs([dict get $model $key] - [dict get $reference $key])}]
        if {$difference > $worst} {
            set worst $difference
            set where $key
        }
    }
    return [list $worst $where]
}
