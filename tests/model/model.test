# ==============================================================================
#  model.test  section fit, model cascade and model bench inputs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::scripts model_bench.tcl]

# ------------------------------------------------------------------------------
#  Known sections
# ------------------------------------------------------------------------------

set band {}
for {set k 0} {$k <= 20} {incr k} {
    lappend band [expr {1e9 + 1e8 * $k}]
}

# ABCD of an ideal T, series r1, shunt y2 (complex), series r1
proc t_abcd {r1 y2} {
    set a [model::add {1.0 0.0} [model::scale $y2 $r1]]
    set b [model::add [list [expr {2.0 * $r1}] 0.0] [model::scale $y2 [expr {$r1 * $r1}]]]
    return [list $a $b $y2 $a]
}

proc abcd_s {abcd} {
    lassign $abcd a b c d
    set z0 $model::z0
    set bz [model::scale $b [expr {1.0 / $z0}]]
    set cz [model::scale $c $z0]
    set delta [model::add [model::add $a $bz] [model::add $cz $d]]
    set s11 [model::div [model::sub [model::add $a $bz] [model::add $cz $d]] $delta]
    set s22 [model::div [model::sub [model::add $d $bz] [model::add $cz $a]] $delta]
    set det [model::sub [model::mul $a $d] [model::mul $b $c]]
    set s12 [model::div [model::scale $det 2.0] $delta]
    set s21 [model::div {2.0 0.0} $delta]
    return [list $s11 $s12 $s21 $s22]
}

# S lists of an ideal T over the band, shunt from a command on w
proc t_sparams {r1 shunt} {
    global band
    set lists {{} {} {} {}}
    foreach frequency $band {
        set y2 [{*}$shunt [model::omega $frequency]]
        set k 0
        foreach s [abcd_s [t_abcd $r1 $y2]] {
            lset lists $k [concat [lindex $lists $k] [list $s]]
            incr k
        }
    }
    return $lists
}

proc conductance {g w} {
    return [list $g 0.0]
}

proc r_parallel_c {r c w} {
    return [list [expr {1.0 / $r}] [expr {$w * $c}]]
}

proc fit_t {r1 shunt} {
    global band
    lassign [t_sparams $r1 $shunt] s11 s12 s21 s22
    return [model::fit_series $band $s11 $s12 $s21 $s22]
}

proc close_to {value expected relative} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# ------------------------------------------------------------------------------
#  Fits
# ------------------------------------------------------------------------------

# 6 dB resistive T between 50 ohm: R1 16.61, R2 66.93
test model-fit-resistive-t {an ideal resistive T fits to its formula values} -body {
    set r1 16.61
    set r2 66.93
    set fit [fit_t $r1 [list conductance [expr {1.0 / $r2}]]]
    set rab [expr {2.0 * $r1 + $r1 * $r1 / $r2}]
    set g [expr {1.0 / ($r1 + 2.0 * $r2)}]
    set w [model::omega 3e9]
    dict with fit ab {}
    set checks [list [close_to $rab [expr {2.0 * $r1 + $r1 * $r1 / $r2}] 1e-6] \
        [expr {$w * $lab < 1e-6 * $rab}] [expr {$w * $cab * $rab < 1e-6}]]
    foreach arm {a b} {
        dict with fit $arm {}
        lappend checks [close_to $g [expr {1.0 / ($r1 + 2.0 * $r2)}] 1e-6] \
            [expr {$w * ($c + $cs) < 1e-6 * $g}]
    }
    set checks
} -result {1 1 1 1 1 1 1}

# Attenuating state of a switched T: R2 across Cc in the shunt arm
test model-fit-reactive-t {an ideal T with Cc fits to its formula values} -body {
    set r1 22.6
    set r2 44.1
    set cc 0.68e-12
    set fit [fit_t $r1 [list r_parallel_c $r2 $cc]]
    set g [expr {1.0 / ($r1 + 2.0 * $r2)}]
    set tau [expr {$r1 * 2.0 * $r2 * $cc / 2.0 / ($r1 + 2.0 * $r2)}]
    set checks [list \
        [close_to [dict get $fit ab rab] [expr {2.0 * $r1 + $r1 * $r1 / $r2}] 1e-5] \
        [close_to [dict get $fit ab lab] [expr {$r1 * $r1 * $cc}] 1e-4] \
        [expr {[dict get $fit ab cab] < 1e-17}]]
    foreach arm {a b} {
        set elements [dict get $fit $arm]
        lappend checks [close_to [dict get $elements g] $g 1e-5] \
            [close_to [expr {[dict get $elements rs] * [dict get $elements cs]}] $tau 1e-3] \
            [close_to [dict get $elements cs] [expr {$tau * (1.0 / $r1 - $g)}] 1e-3] \
            [expr {[dict get $elements c] < 1e-17}]
    }
    set checks
} -result {1 1 1 1 1 1 1 1 1 1 1}

# 1 dB shunt pad, R2 and switch 206.7 ohm
test model-fit-shunt-pad {an ideal shunt pad fits to its conductance} -body {
    set r 206.7
    set fit [model::fit_arm $band [lrepeat [llength $band] [list [expr {1.0 / $r}] 0.0]]]
    list [close_to [dict get $fit g] [expr {1.0 / $r}] 1e-6] \
        [expr {[model::omega 3e9] * ([dict get $fit c] + [dict get $fit cs]) < 1e-6 / $r}]
} -result {1 1}

test model-fit-shunt-capacitance {a shunt R and C fit to their values} -body {
    set admittances [lmap frequency $band {r_parallel_c 366.5 32.5e-15 [model::omega $frequency]}]
    set fit [model::fit_arm $band $admittances]
    list [close_to [dict get $fit g] [expr {1.0 / 366.5}] 1e-6] \
        [close_to [expr {[dict get $fit c] + [dict get $fit cs]}] 32.5e-15 1e-5]
} -result {1 1}

test model-fit-few-points {a fit refuses fewer than four frequencies} -body {
    model::fit_arm {1e9 2e9 3e9} {{0.01 0.0} {0.01 0.0} {0.01 0.0}}
} -returnCodes error -match glob -result {a fit needs at least four frequencies*}

test model-fit-not-finite {a fit refuses a value that is not finite} -body {
    set admittances [lrepeat [llength $band] {0.01 0.0}]
    lset admittances 4 {NaN 0.0}
    model::fit_arm $band $admittances
} -returnCodes error -match glob -result {a fit was given a value that is not finite*}

# ------------------------------------------------------------------------------
#  Cascade in the model's modules
# ------------------------------------------------------------------------------

# The fitted T (1.5 ohm through, 6 dB attenuating) and shunt pad (20 kohm,
# 206.7 ohm), as .model cards of model/, in ngspice, against the ABCD product.
test model-cascade-t-and-pad {the fitted T and pad in ngspice give the formula S21} -body {
    decks::check_modules
    set states {ref {1.5 1e-6 20e3} att {16.61 0.01494 206.7}}
    set fits [dict create]
    dict for {state values} $states {
        lassign $values r1 g2 r_pad
        dict set fits test_t $state [fit_t $r1 [list conductance $g2]]
        dict set fits test_pad $state \
            [model::fit_arm $band [lrepeat [llength $band] [list [expr {1.0 / $r_pad}] 0.0]]]
    }
    set run [support::path cascade]
    file mkdir $run
    decks::write [file join $run model_params.spice] [model::cards $fits {g 1e-6 c 0.0 cs 0.0} test]
    decks::spiceinit $run
    decks::run tests/cases/model/cascade.sp $run cascade
    set table [metrics::state_table [raw::load [file join $run cascade.raw]] 2]

    set worst_db 0.0
    set worst_deg 0.0
    dict for {state plot} $table {
        lassign [dict get $states [expr {$state ? "att" : "ref"}]] r1 g2 r_pad
        set simulated [raw::complex $plot s_2_1]
        set expected {}
        foreach frequency [raw::real $plot frequency] {
            lassign [t_abcd $r1 [list $g2 0.0]] a b c d
            set pad [list [expr {1.0 / $r_pad}] 0.0]
            lappend expected [lindex [abcd_s [list [model::add $a [model::mul $b $pad]] $b \
                [model::add $c [model::mul $d $pad]] $d]] 2]
        }
        lassign [model::s21_error $simulated $expected] db deg
        set worst_db [expr {max($worst_db, $db)}]
        set worst_deg [expr {max($worst_deg, $deg)}]
    }
    list [dict size $table] [expr {$worst_db < 1e-4}] [expr {$worst_deg < 1e-3}]
} -result {2 1 1}

test model-cascade-order {a series R then a shunt G differs from the reverse only in S11} -body {
    set r {20.0 0.0}
    set g {0.01 0.0}
    set one {1.0 0.0}
    set zero {0.0 0.0}
    # [1 R; 0 1][1 0; G 1] and [1 0; G 1][1 R; 0 1]
    set first [abcd_s [list [model::add $one [model::mul $r $g]] $r $g $one]]
    set second [abcd_s [list $one $r $g [model::add $one [model::mul $g $r]]]]
    set expected [expr {2.0 / (1.0 + 20.0 / 50.0 + 0.01 * 50.0 + 1.0 + 0.2)}]
    list [close_to [lindex [lindex $first 2] 0] $expected 1e-12] \
        [close_to [lindex [lindex $second 2] 0] $expected 1e-12] \
        [expr {abs([lindex $first 0 0] - [lindex $second 0 0]) > 0.1}]
} -result {1 1 1}

test model-cascade-y-round-trip {S to Y and back through the pi gives S21 again} -body {
    lassign [t_sparams 12.1 {conductance 0.01029}] s11 s12 s21 s22
    lassign [model::s_to_y [lindex $s11 10] [lindex $s12 10] [lindex $s21 10] [lindex $s22 10]] \
        y11 y12 y21 y22
    set yab [model::scale $y21 -1.0]
    set back [model::pi_s21 [model::add $y11 $y21] [model::add $y22 $y21] $yab]
    expr {[model::abs2 [model::sub $back [lindex $s21 10]]] < 1e-24}
} -result 1

# ------------------------------------------------------------------------------
#  Worst of the states
# ------------------------------------------------------------------------------

test model-worst-both-orders {the largest difference is found whatever the order and sign} -body {
    set reference {0 1.00 1 2.00 2 3.00}
    set model {0 1.10 1 1.70 2 3.05}
    set reversed {2 3.05 1 1.70 0 1.10}
    list [model::worst_difference $model $reference] \
        [model::worst_difference $reversed [dict create 2 3.00 1 2.00 0 1.00]] \
        [lindex [model::worst_difference {0 1.1 1 2.3} {0 1.0 1 2.0}] 1] \
        [lindex [model::worst_difference {0 1.0 1 2.0} {0 1.1 1 2.3}] 1]
} -match glob -result {{0.30000000000000004 1} {0.30000000000000004 1} 1 1}

test model-worst-unequal-states {states that differ between the two sets fail} -body {
    model::worst_difference {0 1.0} {0 1.0 1 2.0}
} -returnCodes error -result {the two sets of states differ}

test model-phase-wraps {a phase difference across 180 degrees wraps} -body {
    set a [rawgen::polar 1.0 179.0]
    set b [rawgen::polar 1.0 -179.0]
    list [format %.6f [metrics::relative_phase_deg $a $b]] [format %.6f [metrics::relative_phase_deg $b $a]]
} -result {-2.000000 2.000000}

# ------------------------------------------------------------------------------
#  Simulation outputs
# ------------------------------------------------------------------------------

proc chain_plots {states} {
    global band
    set plots {}
    foreach state $states {
        lappend plots [rawgen::sp_plot $band [lrepeat [llength $band] {0.5 0.1}] \
            [lrepeat [llength $band] {0.1 0.0}] [lrepeat [llength $band] {0.1 0.0}] \
            [dict create state $state]]
    }
    return $plots
}

proc all_states {} {
    set states {}
    for {set state 0} {$state < 64} {incr state} {
        lappend states $state
    }
    return $states
}

test model-chain-good {a whole chain run is read at the compared points} -body {
    set raw [rawgen::write [support::path chain.raw] [chain_plots [all_states]]]
    set out [bench::chain_s21 $raw {1e9 2e9 3e9}]
    list [dict size $out] [dict get $out 17 2e9]
} -result {64 {0.5 0.1}}

test model-chain-missing {a missing chain output fails} -body {
    bench::chain_s21 [support::path none.raw] {2e9}
} -returnCodes error -match glob -result {raw file not found*}

test model-chain-truncated {a truncated chain output fails} -body {
    set raw [rawgen::write [support::path chain.raw] [chain_plots [all_states]]]
    set cut [support::path cut.raw]
    set channel [open $cut w]
    puts -nonewline $channel [support::damaged $raw truncated]
    close $channel
    bench::chain_s21 $cut {2e9}
} -returnCodes error -match glob -result *

test model-chain-garbled {a garbled chain output fails} -body {
    set raw [rawgen::write [support::path chain.raw] [chain_plots [all_states]]]
    set bad [support::path bad.raw]
    set channel [open $bad w]
    puts -nonewline $channel [support::damaged $raw garbled]
    close $channel
    bench::chain_s21 $bad {2e9}
} -returnCodes error -match glob -result *

test model-chain-state-missing {a chain output without a state fails} -body {
    bench::chain_s21 [rawgen::write [support::path short.raw] [chain_plots [lrange [all_states] 0 62]]] {2e9}
} -returnCodes error -match glob -result {states missing: 63}

test model-chain-state-twice {a chain output with a state twice fails} -body {
    bench::chain_s21 [rawgen::write [support::path twice.raw] \
        [chain_plots [concat [lrange [all_states] 0 62] 5]]] {2e9}
} -returnCodes error -match glob -result {state 5 appears more than once}

test model-chain-no-point {a chain output without a compared frequency fails} -body {
    bench::chain_s21 [rawgen::write [support::path band.raw] [chain_plots [all_states]]] {4e9}
} -returnCodes error -match glob -result {*: no point at 4.0 GHz in the frequency list}

test model-sections-wrong {a section output that lacks its vectors fails} -body {
    bench::fit_sections [rawgen::write [support::path sections.raw] [chain_plots {0 1}]] \
        {atten_2 {3 4}} 9
} -returnCodes error -match glob -result {*vector 'bit' not found*}

test model-ngspice-error {an ngspice run that reports an error fails} -body {
    set run [support::path broken]
    file mkdir $run
    decks::spiceinit $run
    decks::run tests/cases/model/broken.sp $run broken
} -returnCodes error -match glob -result {ngspice *broken.sp*}

test model-bench-needs-signoff {the bench refuses to run without signoff's settings} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {decks::environment} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {SIGNOFF_* is not set*}}

support::cleanup
cleanupTests
