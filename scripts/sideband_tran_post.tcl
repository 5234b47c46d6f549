# ==============================================================================
#  sideband_tran_post.tcl  ripple sidebands from two chain copies
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "sideband_tran_post.tcl FILE.raw --carrier HZ --ripple HZ --start S\
    --periods K \[--estimate DBC\] \[--vector NAME\] \[--reference NAME\]\
    \[--clean FILE.raw\]"

# The floor is read at these multiples of the ripple frequency on either side
# of the carrier, where the circuit puts nothing near the first sideband.
set floor_orders {2 3}

# Sidebands of the difference between the rippled and the clean copy, each
# relative to the clean copy's carrier, as a dict of lower, upper and floor.
proc difference_sidebands {times rippled_values clean_values carrier ripple start periods} {
    metrics::check_time $times

    set window [expr {$periods / $ripple}]
    set cycles [expr {$carrier * $window}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > 1e-6 * max(1.0, $cycles)} {
        error "window of $periods ripple periods holds $cycles carrier periods, not a whole number"
    }

    set per_period [metrics::samples_per_period $times $carrier]
    set count [expr {$per_period * $whole}]
    set step [expr {$window / $count}]
    set rippled_samples [metrics::resample $times $rippled_values $start $step $count]
    set clean_samples [metrics::resample $times $clean_values $start $step $count]
    set difference [lmap a $rippled_samples b $clean_samples {expr {$a - $b}}]

    set reference [metrics::magnitude [lindex [metrics::correlate $clean_samples $start $step $carrier] 0]]
    if {$reference == 0.0} {
        error "no carrier in the clean copy"
    }

    # Bins are whole multiples of 1/window, so each is orthogonal to the others.
    set frequencies [list [expr {$carrier - $ripple}] [expr {$carrier + $ripple}]]
    foreach order $::floor_orders {
        lappend frequencies [expr {$carrier - $order * $ripple}] [expr {$carrier + $order * $ripple}]
    }
    set ratios [lmap bin [metrics::correlate $difference $start $step $frequencies] {
        expr {[metrics::magnitude $bin] / $reference}
    }]
    return [dict create \
        lower [lindex $ratios 0] \
        upper [lindex $ratios 1] \
        floor [metrics::max_of [lrange $ratios 2 end]]]
}

proc transient_plot {file} {
    set plots [raw::load $file]
    if {[llength $plots] != 1} {
        error "one transient plot expected, found [llength $plots] in $file"
    }
    return [lindex $plots 0]
}

# The difference cancels the integration error common to both copies only
# where both ran on the same time points.
proc same_grid {times clean_times} {
    if {[llength $times] != [llength $clean_times]} {
        error "the copies have [llength $times] and [llength $clean_times] time points, not one grid"
    }
    foreach time $times clean_time $clean_times {
        if {$time != $clean_time} {
            error "the copies' time points part at $time s ($clean_time s in the clean copy)"
        }
    }
}

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {
        --carrier   number ""
        --ripple    number ""
        --start     number ""
        --periods   count  ""
        --estimate  number -
        --vector    text   v(out_rippled)
        --reference text   v(out_clean)
        --clean     text   -
    } $::usage]
    set carrier   [dict get $options --carrier]
    set ripple    [dict get $options --ripple]
    set start     [dict get $options --start]
    set periods   [dict get $options --periods]
    set rippled   [string tolower [dict get $options --vector]]
    set clean     [string tolower [dict get $options --reference]]
    if {!($ripple > 0.0) || !($carrier > [lindex $::floor_orders end] * $ripple)} {
        error "need 0 < ripple frequency < carrier frequency / [lindex $::floor_orders end]"
    }
    if {$rippled eq $clean && ![dict exists $options --clean]} {
        error "--vector and --reference name the same vector $rippled"
    }

    # one transient with ripple
    set plot [transient_plot [dict get $options file]]
    if {!([raw::constant $plot ripple] > 0.0)} {
        error "ripple amplitude is [raw::constant $plot ripple], not positive"
    }
    set times [raw::real $plot time]
    set rippled_values [raw::real $plot $rippled]

    # clean copy, from its own run where given
    if {[dict exists $options --clean]} {
        set clean_plot [transient_plot [dict get $options --clean]]
        same_grid $times [raw::real $clean_plot time]
        set clean_values [raw::real $clean_plot $clean]
    } else {
        set clean_values [raw::real $plot $clean]
    }

    set sides [difference_sidebands $times $rippled_values $clean_values $carrier $ripple $start $periods]
    set lower [dict get $sides lower]
    set upper [dict get $sides upper]
    set tran  [metrics::db20_clipped [expr {max($lower, $upper)}]]
    set floor [metrics::db20_clipped [dict get $sides floor]]
    set lines {}
    lappend lines [metrics::figure sideband_tran_dbc  $tran]
    lappend lines [metrics::figure sideband_lower_dbc [metrics::db20_clipped $lower]]
    lappend lines [metrics::figure sideband_upper_dbc [metrics::db20_clipped $upper]]
    lappend lines [metrics::figure sideband_floor_dbc $floor]
    if {[dict exists $options --estimate]} {
        set estimate [dict get $options --estimate]
        lappend lines [metrics::figure sideband_est_dbc $estimate]
        lappend lines [metrics::figure sideband_diff_db [expr {abs($tran - $estimate)}]]
        lappend lines [metrics::figure floor_margin_db  [expr {$estimate - $floor}]]
    }
    return $lines
}

metrics::run sideband_tran_post.tcl main $argv
