# ==============================================================================
#  settle_post.tcl  envelope settling time after state changes
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "settle_post.tcl FILE.raw --carrier HZ \[--vector NAME\]"

set band_db        0.1
set final_periods  10
set margin_periods 20

# Settling time of one transition in seconds.
proc settle_time {plot name carrier} {
    global band_db final_periods margin_periods

    set times [raw::real $plot time]
    set values [raw::real $plot $name]
    set edge [raw::constant $plot t_edge]
    metrics::check_time $times
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    if {$edge < $first_time || $edge > $last_time} {
        error "t_edge = $edge s lies outside the data ($first_time .. $last_time s)"
    }

    # Windows are placed on a one-period grid through the control edge, so the
    # result is a whole number of carrier periods.
    set period [expr {1.0 / $carrier}]
    set first_window [expr {int(ceil(($first_time - $edge) / $period - 1e-9))}]
    set last_window [expr {int(floor(($last_time - $edge) / $period + 1e-9)) - 1}]
    set windows [expr {$last_window - $first_window + 1}]
    if {$windows < $final_periods} {
        error "only $windows carrier periods of data"
    }
    set per_period [metrics::samples_per_period $times $carrier]
    set step [expr {$period / $per_period}]
    set start [expr {$edge + $first_window * $period}]
    set samples [metrics::resample $times $values $start $step [expr {$windows * $per_period}]]
    set envelope [metrics::window_amplitudes $samples $start $step $carrier $per_period]

    set final [metrics::mean [lrange $envelope end-[expr {$final_periods - 1}] end]]
    if {!($final > 0.0)} {
        error "final envelope is zero"
    }

    # last window out of band
    set settled_from $edge
    set index 0
    foreach amplitude $envelope {
        if {abs([metrics::db20_clipped [expr {$amplitude / $final}]]) > $band_db} {
            set window_end [expr {$edge + ($first_window + $index + 1) * $period}]
            set settled_from [expr {max($settled_from, $window_end)}]
        }
        incr index
    }
    if {$last_time - $settled_from < ($margin_periods - 1e-6) * $period} {
        error "run too short to decide: [format %.3f [expr {($last_time - $settled_from) * 1e9}]] ns\
            after the last out-of-band window, $margin_periods carrier periods needed"
    }
    return [expr {$settled_from - $edge}]
}

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {
        --carrier number ""
        --vector  text   v(out)
    } $::usage]
    set carrier [dict get $options --carrier]
    set name    [string tolower [dict get $options --vector]]
    if {!($carrier > 0.0)} {
        error "carrier frequency must be positive"
    }

    set results [dict create]
    foreach plot [raw::load [dict get $options file]] {
        set from [metrics::whole_constant $plot from_state]
        set to [metrics::whole_constant $plot to_state]
        set label settle_${from}_${to}_ns
        if {[dict exists $results $label]} {
            error "transition $from to $to appears more than once"
        }
        if {[catch {settle_time $plot $name $carrier} time]} {
            error "transition $from to $to: $time"
        }
        dict set results $label $time
    }

    set lines [list [metrics::figure settle_ns [expr {[metrics::max_of [dict values $results]] * 1e9}] %.3f]]
    dict for {label time} $results {
        lappend lines [metrics::figure $label [expr {$time * 1e9}] %.3f]
    }
    return $lines
}

metrics::run settle_post.tcl main $argv
