# ==============================================================================
#  sideband_tran.test  two-copy ripple sidebands from synthetic waveforms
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

proc level {dbc} {
    expr {10 ** ($dbc / 20.0)}
}

# Carrier of the given amplitude with tones at carrier + k * ripple. Tones
# is a dict of k and amplitude relative to the carrier, and share scales the
# carrier itself (0 leaves the tones alone).
proc carrier_with {times amplitude tones {share 1.0}} {
    set pi [expr {acos(-1.0)}]
    lmap time $times {
        set value [expr {$share * cos(2.0 * $pi * $::carrier * $time)}]
        dict for {order relative} $tones {
            set frequency [expr {$::carrier + $order * $::ripple}]
            set value [expr {$value + $relative * cos(2.0 * $pi * $frequency * $time)}]
        }
        expr {$amplitude * $value}
    }
}

# One transient plot. The rippled copy carries the common tones plus its own,
# the clean copy the common tones alone.
proc copies_raw {own args} {
    set step 10e-12
    set count 2501
    set rippled_name v(out_rippled)
    set clean_name v(out_clean)
    set common {}
    set clean_amplitude 0.4
    set ripple_amplitude 0.03
    set plots 1
    foreach {key value} $args {
        switch -- $key {
            -step      {set step $value}
            -count     {set count $value}
            -rippled   {set rippled_name $value}
            -clean     {set clean_name $value}
            -common    {set common $value}
            -amplitude {set clean_amplitude $value}
            -ripple    {set ripple_amplitude $value}
            -plots     {set plots $value}
        }
    }
    set times [rawgen::time_axis 0.0 $step $count]
    set rippled_values [lmap a [carrier_with $times 0.4 $common] b [carrier_with $times 0.4 $own 0.0] {
        expr {$a + $b}
    }]
    set clean_values [carrier_with $times $clean_amplitude $common]
    set vectors [list [list time time $times] \
        [list $rippled_name voltage $rippled_values] \
        [list $clean_name voltage $clean_values] \
        [list ripple notype [lrepeat $count $ripple_amplitude]]]
    set plot [dict create plotname "Transient Analysis" flags real vectors $vectors]
    rawgen::write [support::path copies.raw] [lrepeat $plots $plot]
}

proc tran_figures {raw args} {
    set figures [support::measure sideband_tran_post.tcl $raw {*}$::options {*}$args]
    dict map {name value} $figures {format %.2f $value}
}

set am60 [dict create -1 [level -60] 1 [level -60]]
set quiet [dict create -3 [level -110] -2 [level -110] 2 [level -110] 3 [level -110]]

# ------------------------------------------------------------------------------
#  Known sidebands
# ------------------------------------------------------------------------------

test tran-am-60 {-60 dBc on the rippled copy, -110 dBc floor tones} -body {
    tran_figures [copies_raw [dict merge $am60 $quiet]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -60.00 sideband_floor_dbc -110.00}

test tran-am-80 {-80 dBc} -body {
    dict get [tran_figures [copies_raw [dict create -1 [level -80] 1 [level -80]]]] sideband_tran_dbc
} -result -80.00

# A single copy read alone would give -40 dBc here.
test tran-common-cancels {-40 dBc common to both copies cancels} -body {
    set common [dict create -1 [level -40] 1 [level -40]]
    dict get [tran_figures [copies_raw [dict merge $am60 $quiet] -common $common]] sideband_tran_dbc
} -match within -result {-60.0 0.01}

test tran-clean-carrier {levels are relative to the clean copy's carrier} -body {
    dict get [tran_figures [copies_raw $am60 -amplitude 0.2]] sideband_tran_dbc
} -match within -result {-53.98 0.01}

test tran-off-grid {7 ps simulator step, resampled by interpolation} -body {
    dict get [tran_figures [copies_raw $am60 -step 7e-12 -count 3572]] sideband_tran_dbc
} -match within -result {-60.0 0.05}

# ------------------------------------------------------------------------------
#  Larger side and floor
# ------------------------------------------------------------------------------

test tran-lower-larger {lower -60 dBc, upper -66 dBc} -body {
    tran_figures [copies_raw [dict merge $quiet [dict create -1 [level -60] 1 [level -66]]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -66.00 sideband_floor_dbc -110.00}

test tran-upper-larger {upper -60 dBc, lower -66 dBc} -body {
    tran_figures [copies_raw [dict merge $quiet [dict create -1 [level -66] 1 [level -60]]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -66.00 sideband_upper_dbc -60.00 sideband_floor_dbc -110.00}

test tran-floor-second {floor set by a tone at the second order, below the carrier} -body {
    set tones [dict merge $am60 [dict create -2 [level -85] 2 [level -95] -3 [level -100] 3 [level -100]]]
    dict get [tran_figures [copies_raw $tones]] sideband_floor_dbc
} -result -85.00

test tran-floor-third {floor set by a tone at the third order, above the carrier} -body {
    set tones [dict merge $am60 [dict create -2 [level -100] 2 [level -95] -3 [level -100] 3 [level -85]]]
    dict get [tran_figures [copies_raw $tones]] sideband_floor_dbc
} -result -85.00

# ------------------------------------------------------------------------------
#  Estimate and floor margin
# ------------------------------------------------------------------------------

test tran-estimate-above {estimate above the transient level} -body {
    set figures [tran_figures [copies_raw [dict merge $am60 $quiet]] --estimate -59.5]
    list [dict get $figures sideband_est_dbc] [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {-59.50 0.50 50.50}

test tran-estimate-below {estimate below the transient level, difference positive} -body {
    set figures [tran_figures [copies_raw [dict merge $am60 $quiet]] --estimate -61.25]
    list [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {1.25 48.75}

test tran-floor-over-estimate {floor above the estimate gives a negative margin} -body {
    set tones [dict merge $am60 [dict create 2 [level -70]]]
    dict get [tran_figures [copies_raw $tones] --estimate -80] floor_margin_db
} -result -10.00

test tran-no-estimate {no estimate figures without --estimate} -body {
    lsort [dict keys [tran_figures [copies_raw $am60]]]
} -result {sideband_floor_dbc sideband_lower_dbc sideband_tran_dbc sideband_upper_dbc}

# ------------------------------------------------------------------------------
#  Options and errors
# ------------------------------------------------------------------------------

test tran-vector-options {copies under other names} -body {
    set raw [copies_raw $am60 -rippled v(rfout_a) -clean v(rfout_b)]
    dict get [tran_figures $raw --vector v(rfout_a) --reference v(rfout_b)] sideband_tran_dbc
} -result -60.00

test tran-vector-absent {default clean vector absent} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -clean v(rfout_b)] {*}$options
} -match glob -result {*v(out_clean)*not found*}

test tran-same-vector {rippled and clean named alike} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] {*}$options --reference v(out_rippled)
} -match glob -result {*same vector*}

test tran-no-ripple {ripple amplitude zero} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -ripple 0.0] {*}$options
} -match glob -result {*not positive*}

test tran-two-plots {two transient plots} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -plots 2] {*}$options
} -match glob -result {*one transient plot expected, found 2*}

test tran-window-past-end {window runs past the end of the data} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1e9 --ripple 1e8 --start 6e-9 --periods 2
} -match glob -result {*past the end*}

test tran-window-before-start {window starts before the data} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1e9 --ripple 1e8 --start -1e-9 --periods 2
} -match glob -result {*before the data*}

test tran-partial-periods {carrier periods not whole in the window} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1.025e9 --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*not a whole number*}

test tran-garbled {a value replaced by text} -body {
    support::refused sideband_tran_post.tcl [support::damaged [copies_raw $am60] garbled] {*}$options
} -result refused

test tran-truncated {raw file cut short} -body {
    support::refusal sideband_tran_post.tcl [support::damaged [copies_raw $am60] truncated] {*}$options
} -match glob -result {*truncated*}

test tran-missing-option {--periods not given} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] --carrier 1e9 --ripple 1e8 --start 2e-9
} -match glob -result {*--periods is required*}

test tran-bad-number {carrier not a number} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] --carrier 1GHz --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*--carrier must be a number*}

support::cleanup
cleanupTests
