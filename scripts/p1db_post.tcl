# ==============================================================================
#  p1db_post.tcl  input compression point from a stepped power sweep
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "p1db_post.tcl FILE.raw --carrier HZ --cycles K \[--vector NAME\]"

# Fundamental amplitude (peak) over the window that ends at stop.
proc window_amplitude {times values carrier cycles stop} {
    set window [expr {$cycles / $carrier}]
    set per_period [metrics::samples_per_period $times $carrier]
    set count [expr {$per_period * $cycles}]
    set step [expr {$window / $count}]
    set start [expr {$stop - $window}]
    set samples [metrics::resample $times $values $start $step $count]
    metrics::magnitude [lindex [metrics::correlate $samples $start $step $carrier] 0]
}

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
    set window [expr {$cycles / $carrier}]

    # waveform and sweep record
    # ngspice writes the vectors made before the transient into a second
    # plot (constants), so the record is found by its vector names.
    set waveforms {}
    set records {}
    foreach plot [raw::load [dict get $options file]] {
        if {"time" in [dict get $plot names]} {
            lappend waveforms $plot
        }
        if {"pin_dbm" in [dict get $plot names]} {
            lappend records $plot
        }
    }
    if {[llength $waveforms] != 1} {
        error "one transient plot expected, found [llength $waveforms]"
    }
    if {[llength $records] != 1} {
        error "one plot holding pin_dbm expected, found [llength $records]"
    }
    set waveform [lindex $waveforms 0]
    set record [lindex $records 0]
    set times [raw::real $waveform time]
    set values [raw::real $waveform $name]
    metrics::check_time $times
    set pins  [raw::real $record pin_dbm]
    set peaks [raw::real $record vsrc_peak]
    set ends  [raw::real $record level_end]
    set settle_db [raw::constant $record settle_db]
    if {[llength $pins] != [llength $peaks] || [llength $pins] != [llength $ends]} {
        error "pin_dbm, vsrc_peak and level_end differ in length\
            ([llength $pins], [llength $peaks], [llength $ends])"
    }
    if {[llength $pins] < 2} {
        error "at least two input powers needed, found [llength $pins]"
    }
    if {!($settle_db > 0.0)} {
        error "settle_db must be positive, found $settle_db"
    }

    # settled gain per level
    set points {}
    set level_start [lindex $times 0]
    foreach pin $pins peak $peaks stop $ends {
        if {!($peak > 0.0)} {
            error "vsrc_peak must be positive at $pin dBm"
        }
        if {$stop - 2.0 * $window < $level_start - 1e-6 * $window} {
            error "level $pin dBm holds fewer than two windows"
        }
        set last [window_amplitude $times $values $carrier $cycles $stop]
        set before [window_amplitude $times $values $carrier $cycles [expr {$stop - $window}]]
        set change [expr {abs([metrics::db20 $last] - [metrics::db20 $before])}]
        if {$change > $settle_db} {
            error "level $pin dBm did not settle: [format %.4f $change] dB between its\
                last two windows, more than $settle_db dB"
        }
        lappend points [list $pin [metrics::db20 [expr {$last / ($peak / 2.0)}]]]
        set level_start $stop
    }

    set previous ""
    foreach point $points {
        if {$previous ne "" && !([lindex $point 0] > $previous)} {
            error "input powers do not rise level by level ($previous then [lindex $point 0] dBm)"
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
                [metrics::figure p1db_dbm        $p1db] \
                [metrics::figure gain_ss_db      $gain_ss] \
                [metrics::figure p1db_settle_db  $settle_db]]
        }
    }
    set highest [lindex $points end]
    error "the sweep did not reach compression (gain at [lindex $highest 0] dBm is\
        [format %.3f [expr {$gain_ss - [lindex $highest 1]}]] dB below small-signal)"
}

metrics::run p1db_post.tcl main $argv
