# ==============================================================================
#  states.test  per-state steps at one frequency
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set single "lin 1 2e9 2e9"

# Figures of pad states at 2 GHz, rounded for comparison.
proc pad_figures {setup} {
    set figures [support::measure states_post.tcl [support::pad_raw $::single $setup]]
    dict map {name value} $figures {format %.4f $value}
}

proc ideal_model {state frequency} {
    list [expr {1.5 + 0.5 * $state}] 0.0 -30.0 -30.0
}

proc synthetic {order {frequencies {2e9}}} {
    set path [support::path states.raw]
    rawgen::write $path [rawgen::state_plots $frequencies ideal_model $order]
}

proc states_from {first last} {
    set states {}
    for {set state $first} {$state <= $last} {incr state} {
        lappend states $state
    }
    return $states
}

# ------------------------------------------------------------------------------
#  Ideal pads from ngspice
# ------------------------------------------------------------------------------

test states-ideal {ideal pads give 0.5 dB steps and exact bits} -body {
    pad_figures ""
} -result {step_min_db 0.5000 step_max_db 0.5000 bit0_db 0.5000 bit1_db 1.0000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.0000 bit5_db 16.0000}

test states-ideal-reversed {states written from 63 down to 0} -body {
    pad_figures "let visit = 63 - vector(64)"
} -result {step_min_db 0.5000 step_max_db 0.5000 bit0_db 0.5000 bit1_db 1.0000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.0000 bit5_db 16.0000}

test states-known-error {+0.3 dB on state 5 and -0.2 dB on state 40} -body {
    pad_figures "let extra\[5\] = 0.3\nlet extra\[40\] = -0.2"
} -result {step_min_db 0.2000 step_max_db 0.8000 bit0_db 0.5000 bit1_db 1.0000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.0000 bit5_db 16.0000}

test states-bit-error {+0.25 dB on state 16 shows in bit4 only} -body {
    pad_figures "let extra\[16\] = 0.25"
} -result {step_min_db 0.2500 step_max_db 0.7500 bit0_db 0.5000 bit1_db 1.0000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.2500 bit5_db 16.0000}

# ------------------------------------------------------------------------------
#  Swapped states
# ------------------------------------------------------------------------------

test states-swapped-low {data of states 1 and 2 exchanged} -body {
    pad_figures "let order\[1\] = 2\nlet order\[2\] = 1"
} -result {step_min_db -0.5000 step_max_db 1.0000 bit0_db 1.0000 bit1_db 0.5000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.0000 bit5_db 16.0000}

test states-swapped-high {data of states 62 and 63 exchanged} -body {
    pad_figures "let order\[62\] = 63\nlet order\[63\] = 62"
} -result {step_min_db -0.5000 step_max_db 1.0000 bit0_db 0.5000 bit1_db 1.0000 bit2_db 2.0000 bit3_db 4.0000 bit4_db 8.0000 bit5_db 16.0000}

# ------------------------------------------------------------------------------
#  Worst step early and late
# ------------------------------------------------------------------------------

test states-worst-early {larger error on state 3 than on state 60} -body {
    set figures [pad_figures "let extra\[3\] = 0.2\nlet extra\[60\] = 0.1"]
    list [dict get $figures step_min_db] [dict get $figures step_max_db]
} -result {0.3000 0.7000}

test states-worst-late {larger error on state 60 than on state 3} -body {
    set figures [pad_figures "let extra\[3\] = 0.1\nlet extra\[60\] = 0.2"]
    list [dict get $figures step_min_db] [dict get $figures step_max_db]
} -result {0.3000 0.7000}

test states-worst-late-reversed {same, states written from 63 down} -body {
    set figures [pad_figures "let visit = 63 - vector(64)\nlet extra\[3\] = 0.1\nlet extra\[60\] = 0.2"]
    list [dict get $figures step_min_db] [dict get $figures step_max_db]
} -result {0.3000 0.7000}

# ------------------------------------------------------------------------------
#  State set errors
# ------------------------------------------------------------------------------

test states-synthetic-shuffled {synthetic set in scrambled order} -body {
    set order [lsort -command {apply {{a b} {expr {($a * 37 % 64) - ($b * 37 % 64)}}}} [states_from 0 63]]
    set figures [support::measure states_post.tcl [synthetic $order]]
    list [format %.4f [dict get $figures step_min_db]] [format %.4f [dict get $figures bit5_db]]
} -result {0.5000 16.0000}

test states-missing {state 17 absent} -body {
    support::refusal states_post.tcl [synthetic [lsearch -all -inline -not [states_from 0 63] 17]]
} -match glob -result {*missing: 17*}

test states-duplicate {state 5 written twice} -body {
    support::refusal states_post.tcl [synthetic [concat [states_from 0 63] 5]]
} -match glob -result {*state 5 appears more than once*}

test states-extra {state 64 beyond the set} -body {
    support::refusal states_post.tcl [synthetic [states_from 0 64]]
} -match glob -result {*state 64 outside*}

test states-two-frequencies {sweep where one frequency is due} -body {
    support::refusal states_post.tcl [synthetic [states_from 0 63] {1e9 2e9}]
} -match glob -result {*one frequency per plot*}

test states-fraction {non-integer state value} -body {
    set plots [rawgen::state_plots {2e9} ideal_model [states_from 0 63]]
    set plot [lindex $plots 7]
    set vectors [dict get $plot vectors]
    lset vectors end 2 [list {7.5 0.0}]
    dict set plot vectors $vectors
    lset plots 7 $plot
    support::refusal states_post.tcl [rawgen::write [support::path fraction.raw] $plots]
} -match glob -result {*not a whole number*}

test states-no-file-argument {no raw file given} -body {
    support::refusal states_post.tcl
} -match glob -result {*exactly one raw file*}

support::cleanup
cleanupTests
