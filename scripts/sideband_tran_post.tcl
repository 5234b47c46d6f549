# ==============================================================================
#  sideband_tran_post.tcl  ripple sidebands from transient output spectra
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "sideband_tran_post.tcl FILE.raw --carrier HZ --ripple HZ --start S\
    --periods K \[--estimate DBC\] \[--vector NAME\]"

# Sidebands of one plot relative to its carrier, as {lower upper} ratios.
proc sideband_ratios {plot name carrier ripple start periods} {
    set times [raw::real $plot time]
    set values [raw::real $plot $name]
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
    set samples [metrics::resample $times $values $start $step $count]

    set bins [metrics::correlate $samples $start $step \
        [list [expr {$carrier - $ripple}] $carrier [expr {$carrier + $ripple}]]]
    lassign [lmap bin $bins {metrics::magnitude $bin}] lower center upper
    if {$center == 0.0} {
        error "no carrier in plot [raw::describe $plot]"
    }
    return [list [expr {$lower / $center}] [expr {$upper / $center}]]
}

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {
        --carrier  number ""
        --ripple   number ""
        --start    number ""
        --periods  count  ""
        --estimate number -
        --vector   text   v(out)
    } $::usage]
    set carrier [dict get $options --carrier]
    set ripple  [dict get $options --ripple]
    set start   [dict get $options --start]
    set periods [dict get $options --periods]
    set name    [string tolower [dict get $options --vector]]
    if {!($ripple > 0.0) || !($carrier > $ripple)} {
        error "need 0 < ripple frequency < carrier frequency"
    }

    # ripple and floor plots
    set plots [raw::load [dict get $options file]]
    if {[llength $plots] != 2} {
        error "two plots expected (ripple and floor), found [llength $plots]"
    }
    set ripple_plots {}
    set floor_plots {}
    foreach plot $plots {
        if {[raw::constant $plot ripple] == 0.0} {
            lappend floor_plots $plot
        } else {
            lappend ripple_plots $plot
        }
    }
    if {[llength $ripple_plots] != 1 || [llength $floor_plots] != 1} {
        error "one plot with ripple 0 and one with nonzero ripple expected"
    }

    set setup [list $name $carrier $ripple $start $periods]
    lassign [sideband_ratios [lindex $ripple_plots 0] {*}$setup] lower upper
    lassign [sideband_ratios [lindex $floor_plots 0] {*}$setup] floor_lower floor_upper

    set tran  [metrics::db20_clipped [expr {max($lower, $upper)}]]
    set floor [metrics::db20_clipped [expr {max($floor_lower, $floor_upper)}]]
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
