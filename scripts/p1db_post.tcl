# ==============================================================================
#  p1db_post.tcl  input 1 dB compression point from a power sweep
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "p1db_post.tcl FILE.raw --carrier HZ --cycles K \[--vector NAME\]"

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {
        --carrier number ""
        --cycles  count  ""
        --vector  text   v(out)
    } $::usage]
    set carrier [dict get $options --carrier]
    set cycles  [dict get $options --cycles]
    set name    [string tolower [dict get $options --vector]]
    if {!($carrier > 0.0)} {
        error "carrier frequency must be positive"
    }

    # gain per input power
    set points {}
    foreach plot [raw::load [dict get $options file]] {
        set pin [raw::constant $plot pin_dbm]
        set source_peak [raw::constant $plot vsrc_peak]
        if {!($source_peak > 0.0)} {
            error "vsrc_peak must be positive in plot [raw::describe $plot]"
        }
        set times [raw::real $plot time]
        set values [raw::real $plot $name]
        metrics::check_time $times

        set window [expr {$cycles / $carrier}]
        set per_period [metrics::samples_per_period $times $carrier]
        set count [expr {$per_period * $cycles}]
        set step [expr {$window / $count}]
        set start [expr {[lindex $times end] - $window}]
        set samples [metrics::resample $times $values $start $step $count]
        set amplitude [metrics::magnitude [lindex [metrics::correlate $samples $start $step $carrier] 0]]
        lappend points [list $pin [metrics::db20 [expr {$amplitude / ($source_peak / 2.0)}]]]
    }
    if {[llength $points] < 2} {
        error "at least two input powers needed, found [llength $points]"
    }
    set points [lsort -real -index 0 $points]
    set previous ""
    foreach point $points {
        if {$previous ne "" && [lindex $point 0] == $previous} {
            error "input power $previous dBm appears more than once"
        }
        set previous [lindex $point 0]
    }

    # first 1 dB drop
    lassign [lindex $points 0] pin_low gain_ss
    set target [expr {$gain_ss - 1.0}]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] pin_before gain_before
        lassign [lindex $points $index] pin gain
        if {$gain <= $target} {
            set p1db [metrics::crossing $pin_before $gain_before $pin $gain $target]
            return [list \
                [metrics::figure p1db_dbm   $p1db] \
                [metrics::figure gain_ss_db $gain_ss]]
        }
    }
    set highest [lindex $points end]
    error "the sweep did not reach compression (gain at [lindex $highest 0] dBm is\
        [format %.3f [expr {$gain_ss - [lindex $highest 1]}]] dB below small-signal)"
}

metrics::run p1db_post.tcl main $argv
