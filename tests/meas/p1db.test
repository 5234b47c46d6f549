# ==============================================================================
#  p1db.test  1 dB compression of known memoryless stages
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set carrier 1e9
set options [list --carrier $carrier --cycles 5]

# Powers from first to last in steps, in the order given.
proc powers {first last step} {
    set list {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend list [expr {$first + $index * $step}]
    }
    return $list
}

# One plot per power. The stage is a command prefix called with times,
# source peak and carrier. The run starts at a random-looking offset so that the
# window does not sit on a carrier zero crossing.
proc sweep_raw {pins stage args} {
    set name v(out)
    set omit ""
    foreach {key value} $args {
        switch -- $key {
            -name {set name $value}
            -omit {set omit $value}
        }
    }
    set times [rawgen::time_axis 0.37e-9 10e-12 601]
    set plots {}
    foreach pin $pins {
        set peak [rawgen::source_peak $pin]
        set values [{*}$stage $times $peak $::carrier]
        set constants [dict create pin_dbm $pin vsrc_peak $peak]
        if {$omit ne ""} {
            dict unset constants $omit
        }
        lappend plots [rawgen::tran_plot $times $name $values $constants]
    }
    rawgen::write [support::path sweep.raw] $plots
}

# Cubic stage y = a1 x - a3 x^3 with its 1 dB point at 0.5 V input peak.
set a1 0.5
set a3 [expr {0.145 * $a1 / 0.25}]
proc cubic {times peak carrier} {
    rawgen::cubic_stage $times $peak $carrier $::a1 $::a3
}

# Fundamental gain of the cubic stage, a1 - 3/4 a3 A^2.
proc cubic_gain_db {pin} {
    set amplitude [expr {[rawgen::source_peak $pin] / 2.0}]
    expr {20 * log10($::a1 - 0.75 * $::a3 * $amplitude ** 2)}
}

# Linear interpolation in dB between the analytic sweep points.
proc interpolated_p1db {pins gain_proc} {
    set pins [lsort -real $pins]
    set target [expr {[$gain_proc [lindex $pins 0]] - 1.0}]
    foreach before [lrange $pins 0 end-1] after [lrange $pins 1 end] {
        set gain_before [$gain_proc $before]
        set gain_after [$gain_proc $after]
        if {$gain_after <= $target} {
            return [expr {$before + ($target - $gain_before) * ($after - $before) / ($gain_after - $gain_before)}]
        }
    }
    error "no compression in the reference"
}

# 10 log10((A^2 / 2) / 50 ohm / 1 mW) for A^2 = 0.145 a1 / a3.
set cubic_exact [expr {10 * log10(0.145 * $a1 / $a3 / 2.0 / 50.0 / 1e-3)}]

# tanh stage y = L tanh(g x / L), fundamental by numerical Fourier integral.
set gain  0.8
set limit 0.3
proc limiter {times peak carrier} {
    rawgen::tanh_stage $times $peak $carrier $::gain $::limit
}

proc tanh_gain_db {pin} {
    set amplitude [expr {[rawgen::source_peak $pin] / 2.0}]
    set steps 4096
    set sum 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set angle [expr {2 * acos(-1) * $index / $steps}]
        set x [expr {$amplitude * cos($angle)}]
        set sum [expr {$sum + $::limit * tanh($::gain * $x / $::limit) * cos($angle)}]
    }
    expr {20 * log10(2.0 * $sum / $steps / $amplitude)}
}

# Bisection of the continuous 1 dB point of the tanh stage, relative to the
# gain at -20 dBm like the script.
proc tanh_exact {} {
    set target [expr {[tanh_gain_db -20] - 1.0}]
    set low -30.0
    set high 20.0
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2}]
        if {[tanh_gain_db $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc p1db_figures {raw args} {
    support::measure p1db_post.tcl $raw {*}$::options {*}$args
}

set fine [powers -20 10 0.5]
set knee [concat [powers -20 -4 1] [powers -3 0 0.1] [powers 1 5 1]]

# One run each, shared by the cases below.
set cubic_raw     [sweep_raw $fine cubic]
set cubic_figures [p1db_figures $cubic_raw]
set tanh_figures  [p1db_figures [sweep_raw $fine limiter]]

# ------------------------------------------------------------------------------
#  Cubic stage
# ------------------------------------------------------------------------------

test p1db-cubic {cubic stage against its interpolated known answer} -body {
    dict get $cubic_figures p1db_dbm
} -match within -result [list [interpolated_p1db $fine cubic_gain_db] 0.005]

test p1db-cubic-closed-form {cubic stage against sqrt(0.145 a1/a3)} -body {
    dict get $cubic_figures p1db_dbm
} -match within -result [list $cubic_exact 0.05]

# Linear interpolation of 10 ps samples lowers a 1 GHz fundamental by about
# 0.003 dB, which the tolerance allows.
test p1db-cubic-gain {small-signal gain 20 log10(a1)} -body {
    dict get $cubic_figures gain_ss_db
} -match within -result [list [cubic_gain_db -20] 0.005]

test p1db-cubic-descending {sweep written from high to low power} -body {
    dict get [p1db_figures [sweep_raw [lreverse $fine] cubic]] p1db_dbm
} -match within -result [list [interpolated_p1db $fine cubic_gain_db] 0.005]

test p1db-cubic-coarse {2 dB steps interpolate between the bracketing points} -body {
    set coarse [powers -20 10 2]
    dict get [p1db_figures [sweep_raw $coarse cubic]] p1db_dbm
} -match within -result [list [interpolated_p1db [powers -20 10 2] cubic_gain_db] 0.005]

test p1db-cubic-last-point {compression reached only at the last point} -body {
    set pins [powers -20 4.0 0.5]
    dict get [p1db_figures [sweep_raw $pins cubic]] p1db_dbm
} -match within -result [list [interpolated_p1db [powers -20 4.0 0.5] cubic_gain_db] 0.005]

# ------------------------------------------------------------------------------
#  tanh stage
# ------------------------------------------------------------------------------

test p1db-tanh {tanh stage against a numerical reference} -body {
    dict get $tanh_figures p1db_dbm
} -match within -result [list [interpolated_p1db $fine tanh_gain_db] 0.005]

test p1db-tanh-continuous {0.1 dB steps at the knee approach the continuous point} -body {
    dict get [p1db_figures [sweep_raw $knee limiter]] p1db_dbm
} -match within -result [list [tanh_exact] 0.01]

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

test p1db-no-compression {sweep that stops short of compression} -body {
    support::refusal p1db_post.tcl [sweep_raw [powers -20 0 1] cubic] {*}$options
} -match glob -result {*did not reach compression*}

test p1db-no-compression-silent {no figure printed when compression is not reached} -body {
    support::refused p1db_post.tcl [sweep_raw [powers -20 0 1] cubic] {*}$options
} -result refused

test p1db-single-power {one input power only} -body {
    support::refusal p1db_post.tcl [sweep_raw {-10} cubic] {*}$options
} -match glob -result {*at least two input powers*}

test p1db-duplicate-power {same input power twice} -body {
    support::refusal p1db_post.tcl [sweep_raw {-10 -5 -5 0 5 10} cubic] {*}$options
} -match glob -result {*appears more than once*}

test p1db-no-source-peak {vsrc_peak absent} -body {
    support::refusal p1db_post.tcl [sweep_raw [powers -20 10 1] cubic -omit vsrc_peak] {*}$options
} -match glob -result {*vsrc_peak*not found*}

test p1db-window-too-long {more cycles than the run holds} -body {
    support::refusal p1db_post.tcl $cubic_raw --carrier 1e9 --cycles 20
} -match glob -result {*before the data*}

test p1db-vector-option {output vector under another name} -body {
    set raw [sweep_raw [powers -20 10 1] cubic -name v(rfout)]
    dict get [p1db_figures $raw --vector v(rfout)] p1db_dbm
} -match within -result [list [interpolated_p1db [powers -20 10 1] cubic_gain_db] 0.005]

support::cleanup
cleanupTests
