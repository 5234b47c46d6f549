# ==============================================================================
#  settle.test  envelope settling of synthetic state changes
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set carrier 2e9
set period  [expr {1.0 / $carrier}]

# A transition is a dict with from, to, edge, depth, tau and optionally
# stop (end of the run) and omit (a constant left out).
proc transition_plot {transition} {
    set stop 30e-9
    if {[dict exists $transition stop]} {
        set stop [dict get $transition stop]
    }
    set step 5e-12
    set times [rawgen::time_axis 0.0 $step [expr {int(round($stop / $step)) + 1}]]
    set values [rawgen::settling_carrier $times 0.2 $::carrier \
        [dict get $transition edge] [dict get $transition depth] [dict get $transition tau]]
    set constants [dict create t_edge [dict get $transition edge] \
        from_state [dict get $transition from] to_state [dict get $transition to]]
    if {[dict exists $transition omit]} {
        dict unset constants [dict get $transition omit]
    }
    rawgen::tran_plot $times v(out) $values $constants
}

proc settle_raw {transitions} {
    rawgen::write [support::path settle.raw] [lmap transition $transitions {transition_plot $transition}]
}

proc settle_figures {transitions} {
    set figures [support::measure settle_post.tcl [settle_raw $transitions] --carrier $::carrier]
    dict map {name value} $figures {format %.3f $value}
}

# Known answer from the window means of the exponential envelope, in ns.
# Window k after the edge has mean 1 + depth (tau/T) (1 - exp(-T/tau))
# exp(-k T/tau), and the settling time is the end of the last window outside
# 0.1 dB. A window within 5 percent of the limit makes the answer unsafe, so
# that is refused here rather than tested.
proc expected_ns {depth tau} {
    set period $::period
    set scale [expr {$depth * $tau / $period * (1 - exp(-$period / $tau))}]
    set last -1
    for {set k 0} {$k < 400} {incr k} {
        set deviation [expr {abs(20 * log10(1 + $scale * exp(-$k * $period / $tau)))}]
        if {abs($deviation - 0.1) < 0.005} {
            error "window $k sits on the limit"
        }
        if {$deviation > 0.1} {
            set last $k
        }
    }
    format %.3f [expr {($last + 1) * $period * 1e9}]
}

set falling [dict create from 0 to 63 edge 5e-9 depth 1.0 tau 2e-9]
set rising  [dict create from 63 to 0 edge 3e-9 depth -0.5 tau 2e-9]

# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

test settle-model-values {hand values of the model: 9.0 and 7.5 ns} -body {
    list [expected_ns 1.0 2e-9] [expected_ns -0.5 2e-9]
} -result {9.000 7.500}

test settle-falling {envelope falling to its final value} -body {
    settle_figures [list $falling]
} -result [list settle_ns [expected_ns 1.0 2e-9] settle_0_63_ns [expected_ns 1.0 2e-9]]

test settle-rising {envelope rising to its final value} -body {
    settle_figures [list $rising]
} -result [list settle_ns [expected_ns -0.5 2e-9] settle_63_0_ns [expected_ns -0.5 2e-9]]

test settle-slower-tau {time constant of 3.8 ns instead of 2 ns} -body {
    dict get [settle_figures [list [dict replace $falling tau 3.8e-9 stop 50e-9]]] settle_ns
} -result [expected_ns 1.0 3.8e-9]

test settle-worst-first {slower transition written first} -body {
    settle_figures [list $falling $rising]
} -result [list settle_ns 9.000 settle_0_63_ns 9.000 settle_63_0_ns 7.500]

test settle-worst-last {slower transition written last} -body {
    settle_figures [list $rising $falling]
} -result [list settle_ns 9.000 settle_63_0_ns 7.500 settle_0_63_ns 9.000]

test settle-late-edge {same envelope with the edge 3.13 ns later} -body {
    dict get [settle_figures [list [dict replace $falling edge 8.13e-9 stop 33.13e-9]]] settle_ns
} -result 9.000

test settle-instant {no envelope step gives zero} -body {
    settle_figures [list [dict replace $falling depth 0.0]]
} -result {settle_ns 0.000 settle_0_63_ns 0.000}

test settle-small-step {0.05 dB step stays inside the band} -body {
    dict get [settle_figures [list [dict replace $falling depth 0.0058]]] settle_ns
} -result 0.000

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

test settle-too-short {run ends 10 periods after the last window out of band} -body {
    support::refusal settle_post.tcl [settle_raw [list [dict replace $falling stop 19e-9]]] --carrier $carrier
} -match glob -result {*too short*}

test settle-too-short-either {one short run among good ones} -body {
    support::refusal settle_post.tcl [settle_raw [list $rising [dict replace $falling stop 19e-9]]] --carrier $carrier
} -match glob -result {*transition 0 to 63*too short*}

test settle-duplicate {same transition twice} -body {
    support::refusal settle_post.tcl [settle_raw [list $falling $falling]] --carrier $carrier
} -match glob -result {*appears more than once*}

test settle-edge-outside {control edge after the end of the run} -body {
    support::refusal settle_post.tcl [settle_raw [list [dict replace $falling edge 40e-9]]] --carrier $carrier
} -match glob -result {*outside the data*}

test settle-no-edge {t_edge not written} -body {
    support::refusal settle_post.tcl [settle_raw [list [dict replace $falling omit t_edge]]] --carrier $carrier
} -match glob -result {*t_edge*not found*}

test settle-fraction-state {state value not whole} -body {
    support::refusal settle_post.tcl [settle_raw [list [dict replace $falling to 6.5]]] --carrier $carrier
} -match glob -result {*not a whole number*}

test settle-no-carrier-option {--carrier not given} -body {
    support::refusal settle_post.tcl [settle_raw [list $falling]]
} -match glob -result {*--carrier is required*}

support::cleanup
cleanupTests
