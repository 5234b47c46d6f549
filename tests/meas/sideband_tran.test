# ==============================================================================
#  sideband_tran.test  ripple sidebands from synthetic transient waveforms
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set carrier 1e9
set ripple  1e8
set options [list --carrier $carrier --ripple $ripple --start 2e-9 --periods 2]

# Ripple and floor plots, with sides given as {lower upper} relative to the
# carrier.
proc tran_raw {ripple_sides floor_sides args} {
    set step 10e-12
    set count 2501
    set name v(out)
    set floor_first 0
    set floor_ripple 0.0
    foreach {key value} $args {
        switch -- $key {
            -step         {set step $value}
            -count        {set count $value}
            -name         {set name $value}
            -floor_first  {set floor_first $value}
            -floor_ripple {set floor_ripple $value}
        }
    }
    set times [rawgen::time_axis 0.0 $step $count]
    set plots {}
    foreach sides [list $ripple_sides $floor_sides] amplitude [list 0.03 $floor_ripple] {
        lassign $sides lower upper
        set values [rawgen::two_tone_am $times 0.4 $::carrier $::ripple $lower $upper]
        lappend plots [rawgen::tran_plot $times $name $values [dict create ripple $amplitude]]
    }
    if {$floor_first} {
        set plots [lreverse $plots]
    }
    rawgen::write [support::path tran.raw] $plots
}

proc tran_figures {raw args} {
    set figures [support::measure sideband_tran_post.tcl $raw {*}$::options {*}$args]
    dict map {name value} $figures {format %.2f $value}
}

proc level {dbc} {
    expr {10 ** ($dbc / 20.0)}
}

# AM with depth m puts m/2 in each sideband.
set am60  [list [expr {2e-3 / 2}] [expr {2e-3 / 2}]]
set am80  [list [expr {2e-4 / 2}] [expr {2e-4 / 2}]]
set floor [list [level -100] [level -100]]

# ------------------------------------------------------------------------------
#  Known AM levels
# ------------------------------------------------------------------------------

test tran-am-60 {AM at -60 dBc with a -100 dBc floor} -body {
    tran_figures [tran_raw $am60 $floor]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -60.00 sideband_floor_dbc -100.00}

test tran-am-80 {AM at -80 dBc} -body {
    dict get [tran_figures [tran_raw $am80 $floor]] sideband_tran_dbc
} -result -80.00

test tran-am-60-floor-first {floor plot written first} -body {
    tran_figures [tran_raw $am60 $floor -floor_first 1]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -60.00 sideband_floor_dbc -100.00}

test tran-am-60-off-grid {7 ps simulator step, resampled by interpolation} -body {
    dict get [tran_figures [tran_raw $am60 $floor -step 7e-12 -count 3572]] sideband_tran_dbc
} -match within -result {-60.0 0.05}

test tran-am-80-off-grid {7 ps simulator step at -80 dBc} -body {
    dict get [tran_figures [tran_raw $am80 $floor -step 7e-12 -count 3572]] sideband_tran_dbc
} -match within -result {-80.0 0.1}

# ------------------------------------------------------------------------------
#  Larger side
# ------------------------------------------------------------------------------

test tran-lower-larger {lower sideband -60 dBc, upper -66 dBc} -body {
    tran_figures [tran_raw [list [level -60] [level -66]] [list [level -90] [level -100]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -66.00 sideband_floor_dbc -90.00}

test tran-upper-larger {upper sideband -60 dBc, lower -66 dBc} -body {
    tran_figures [tran_raw [list [level -66] [level -60]] [list [level -100] [level -90]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -66.00 sideband_upper_dbc -60.00 sideband_floor_dbc -90.00}

# ------------------------------------------------------------------------------
#  Estimate and floor margin
# ------------------------------------------------------------------------------

test tran-estimate-above {estimate above the transient level} -body {
    set figures [tran_figures [tran_raw $am60 $floor] --estimate -59.5]
    list [dict get $figures sideband_est_dbc] [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {-59.50 0.50 40.50}

test tran-estimate-below {estimate below the transient level, difference positive} -body {
    set figures [tran_figures [tran_raw $am60 $floor] --estimate -61.25]
    list [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {1.25 38.75}

test tran-floor-over-estimate {floor above the estimate gives a negative margin} -body {
    set figures [tran_figures [tran_raw $am60 [list [level -70] [level -75]]] --estimate -80]
    dict get $figures floor_margin_db
} -result -10.00

test tran-no-estimate {no estimate figures without --estimate} -body {
    lsort [dict keys [tran_figures [tran_raw $am60 $floor]]]
} -result {sideband_floor_dbc sideband_lower_dbc sideband_tran_dbc sideband_upper_dbc}

# ------------------------------------------------------------------------------
#  Options and errors
# ------------------------------------------------------------------------------

test tran-vector-option {output vector under another name} -body {
    set raw [tran_raw $am60 $floor -name v(rfout)]
    dict get [tran_figures $raw --vector v(rfout)] sideband_tran_dbc
} -result -60.00

test tran-vector-absent {default vector absent} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor -name v(rfout)] {*}$options
} -match glob -result {*v(out)*not found*}

test tran-window-past-end {window runs past the end of the data} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor] \
        --carrier 1e9 --ripple 1e8 --start 6e-9 --periods 2
} -match glob -result {*past the end*}

test tran-window-before-start {window starts before the data} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor] \
        --carrier 1e9 --ripple 1e8 --start -1e-9 --periods 2
} -match glob -result {*before the data*}

test tran-partial-periods {carrier periods not whole in the window} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor] \
        --carrier 1.025e9 --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*not a whole number*}

test tran-two-ripple-plots {no floor plot} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor -floor_ripple 0.01] {*}$options
} -match glob -result {*one plot with ripple 0*}

test tran-missing-option {--periods not given} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor] --carrier 1e9 --ripple 1e8 --start 2e-9
} -match glob -result {*--periods is required*}

test tran-bad-number {carrier not a number} -body {
    support::refusal sideband_tran_post.tcl [tran_raw $am60 $floor] --carrier 1GHz --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*--carrier must be a number*}

support::cleanup
cleanupTests
