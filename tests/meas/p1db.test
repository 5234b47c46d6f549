# ==============================================================================
#  p1db.test  1 dB compression of stepped sweeps through known stages
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::cases sweepgen.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set options [list --carrier 1e9 --cycles 5]

# Powers from first to last in steps, in the order given.
proc powers {first last step} {
    set list {}
    for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
        lappend list [expr {$first + $index * $step}]
    }
    return $list
}

proc sweep_raw {pins stage args} {
    sweepgen::write [support::path sweep.raw] $pins $stage {*}$args
}

proc source_amplitude {pin} {
    expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($pin / 10.0))}
}

# Cubic stage y = a1 x - a3 x^3 with its 1 dB point at 0.5 V input peak.
set a1 0.5
set a3 [expr {0.145 * $a1 / 0.25}]
proc cubic {x} {
    expr {$::a1 * $x - $::a3 * $x * $x * $x}
}

# Fundamental gain of the cubic stage, a1 - 3/4 a3 A^2.
proc cubic_gain_db {pin} {
    set amplitude [source_amplitude $pin]
    expr {20 * log10($::a1 - 0.75 * $::a3 * $amplitude ** 2)}
}

# 10 log10((A^2 / 2) / 50 ohm / 1 mW) for A^2 = 0.145 a1 / a3.
set cubic_exact [expr {10 * log10(0.145 * $a1 / $a3 / 2.0 / 50.0 / 1e-3)}]

# tanh stage y = L tanh(g x / L), fundamental by numerical Fourier integral.
set gain  0.8
set limit 0.3
proc limiter {x} {
    expr {$::limit * tanh($::gain * $x / $::limit)}
}

proc tanh_gain_db {pin} {
    set amplitude [source_amplitude $pin]
    set steps 4096
    set sum 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set angle [expr {2 * acos(-1) * $index / $steps}]
        set x [expr {$amplitude * cos($angle)}]
        set sum [expr {$sum + [limiter $x] * cos($angle)}]
    }
    expr {20 * log10(2.0 * $sum / $steps / $amplitude)}
}

# Linear interpolation in dB between the analytic sweep points, up to the
# first point compressed by 1 dB.
proc interpolated_p1db {pins gain_proc} {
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

set coarse [powers -20 10 2]
set knee   [concat [powers -20 -4 4] [powers -3 0 0.1]]

# One run each, shared by the cases below.
set cubic_raw     [sweep_raw $coarse cubic]
set cubic_figures [p1db_figures $cubic_raw]
set tanh_figures  [p1db_figures [sweep_raw $coarse limiter]]

# ------------------------------------------------------------------------------
#  Cubic stage
# ------------------------------------------------------------------------------

test p1db-cubic {cubic stage against its interpolated known answer} -body {
    dict get $cubic_figures p1db_dbm
} -match within -result [list [interpolated_p1db $coarse cubic_gain_db] 0.005]

test p1db-cubic-closed-form {cubic stage against sqrt(0.145 a1/a3)} -body {
    dict get $cubic_figures p1db_dbm
} -match within -result [list $cubic_exact 0.3]

test p1db-cubic-gain {small-signal gain 20 log10(a1)} -body {
    dict get $cubic_figures gain_ss_db
} -match within -result [list [cubic_gain_db -20] 0.005]

test p1db-settle-printed {settling criterion printed from the raw file} -body {
    list [dict get $cubic_figures p1db_settle_db] \
        [dict get [p1db_figures [sweep_raw $coarse cubic -settle 0.02]] p1db_settle_db]
} -result {0.0100 0.0200}

test p1db-last-point {compression reached only at the last level} -body {
    set pins [powers -20 4 2]
    dict get [p1db_figures [sweep_raw $pins cubic]] p1db_dbm
} -match within -result [list [interpolated_p1db [powers -20 4 2] cubic_gain_db] 0.005]

# ------------------------------------------------------------------------------
#  tanh stage
# ------------------------------------------------------------------------------

test p1db-tanh {tanh stage against a numerical reference} -body {
    dict get $tanh_figures p1db_dbm
} -match within -result [list [interpolated_p1db $coarse tanh_gain_db] 0.005]

test p1db-tanh-continuous {0.1 dB steps at the knee approach the continuous point} -body {
    dict get [p1db_figures [sweep_raw $knee limiter -windows 2]] p1db_dbm
} -match within -result [list [tanh_exact] 0.01]

# ------------------------------------------------------------------------------
#  Settling
# ------------------------------------------------------------------------------

# A level whose first window reads 0.5 dB high and whose last two agree is
# read from its last window.
test p1db-reads-last-window {early window of a level is not read} -body {
    set offsets [dict create 0 {0.5 0.0} 12 {0.5 0.0}]
    dict get [p1db_figures [sweep_raw $coarse cubic -offsets $offsets]] p1db_dbm
} -match within -result [list [interpolated_p1db $coarse cubic_gain_db] 0.005]

test p1db-settled-drift {0.008 dB between the last windows meets 0.01 dB} -body {
    set offsets [dict create 14 {0.1 0.008 0.0}]
    dict get [p1db_figures [sweep_raw $coarse cubic -offsets $offsets -windows 3]] p1db_settle_db
} -result 0.0100

test p1db-unsettled {0.03 dB between the last windows} -body {
    set offsets [dict create 14 {0.1 0.03 0.0}]
    support::refusal p1db_post.tcl [sweep_raw $coarse cubic -offsets $offsets -windows 3] {*}$options
} -match glob -result {*level 8.0 dBm did not settle*}

test p1db-unsettled-falling {gain still falling by 0.03 dB} -body {
    set offsets [dict create 3 {-0.1 -0.03 0.0}]
    support::refused p1db_post.tcl [sweep_raw $coarse cubic -offsets $offsets -windows 3] {*}$options
} -result refused

test p1db-one-window {a level shorter than two windows} -body {
    support::refusal p1db_post.tcl [sweep_raw $coarse cubic -windows 1] {*}$options
} -match glob -result {*fewer than two windows*}

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

test p1db-no-compression {sweep that stops short of compression} -body {
    support::refusal p1db_post.tcl [sweep_raw [powers -20 0 2] cubic] {*}$options
} -match glob -result {*did not reach compression*}

test p1db-no-compression-silent {no figure printed when compression is not reached} -body {
    support::refused p1db_post.tcl [sweep_raw [powers -20 0 2] cubic] {*}$options
} -result refused

test p1db-single-power {one input power only} -body {
    support::refusal p1db_post.tcl [sweep_raw {-10} cubic] {*}$options
} -match glob -result {*at least two input powers*}

test p1db-not-rising {input power repeated} -body {
    support::refusal p1db_post.tcl [sweep_raw {-10 -5 -5 0 5 10} cubic] {*}$options
} -match glob -result {*do not rise*}

test p1db-no-source-peak {vsrc_peak absent} -body {
    support::refusal p1db_post.tcl [sweep_raw $coarse cubic -record {vsrc_peak {}}] {*}$options
} -match glob -result {*vsrc_peak*not found*}

test p1db-no-settle {settle_db absent} -body {
    support::refusal p1db_post.tcl [sweep_raw $coarse cubic -record {settle_db {}}] {*}$options
} -match glob -result {*settle_db*not found*}

test p1db-short-list {level_end shorter than pin_dbm} -body {
    support::refusal p1db_post.tcl [sweep_raw {-10 -5 0} cubic -record {level_end {15e-9 30e-9}}] {*}$options
} -match glob -result {*differ in length*}

test p1db-no-record {sweep record absent} -body {
    set record {pin_dbm {} vsrc_peak {} level_end {} settle_db {}}
    support::refusal p1db_post.tcl [sweep_raw $coarse cubic -record $record] {*}$options
} -match glob -result {*one plot holding pin_dbm expected, found 0*}

test p1db-two-waveforms {two transient plots} -body {
    set text [support::slurp $cubic_raw]
    set raw [support::path twice.raw]
    set channel [open $raw w]
    puts -nonewline $channel $text$text
    close $channel
    support::refusal p1db_post.tcl $raw {*}$options
} -match glob -result {*one transient plot expected, found 2*}

test p1db-window-too-long {more cycles than a level holds} -body {
    support::refusal p1db_post.tcl $cubic_raw --carrier 1e9 --cycles 10
} -match glob -result {*fewer than two windows*}

test p1db-garbled {a value replaced by text} -body {
    support::refused p1db_post.tcl [support::damaged $cubic_raw garbled] {*}$options
} -result refused

test p1db-truncated {raw file cut short} -body {
    support::refusal p1db_post.tcl [support::damaged $cubic_raw truncated] {*}$options
} -match glob -result {*truncated*}

test p1db-vector-option {output vector under another name} -body {
    set raw [sweep_raw $coarse cubic -name v(rfout)]
    dict get [p1db_figures $raw --vector v(rfout)] p1db_dbm
} -match within -result [list [interpolated_p1db $coarse cubic_gain_db] 0.005]

support::cleanup
cleanupTests
