# ==============================================================================
#  glitch_post.tcl  output envelope during state changes
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

set usage "glitch_post.tcl FILE.raw --carrier HZ \[--prefix NAME\] \[--vector NAME\] \[--opposite NAME\]"

set band_db           0.1
set reference_periods 10
set offsets           4
set lsb_db            0.5

# A change whose end states lie further than this from the nominal step
# did not happen as written, and the run is void.
set step_tolerance_db 1.5

proc mean_between {points from to} {
    set values {}
    foreach point $points {
        lassign $point time amplitude
        if {$time > $from + 1e-15 && $time <= $to + 1e-15} {
            lappend values $amplitude
        }
    }
    if {[llength $values] == 0} {
        error "no envelope window between $from and $to s"
    }
    return [metrics::mean $values]
}

# Glitch (dB above the louder end state) and settling after the falling edge
# of LE (s) of the change whose LE pulse is rise .. fall, the next change
# starting at next.
proc change_figures {points carrier rise fall next step_db} {
    global band_db reference_periods step_tolerance_db
    set period [expr {1.0 / $carrier}]
    set span [expr {$reference_periods * $period}]
    set before [mean_between $points [expr {$rise - $span}] $rise]
    set after [mean_between $points [expr {$next - $span}] $next]
    set louder [expr {max($before, $after)}]
    if {!($louder > 0.0) || !($after > 0.0)} {
        error "no carrier at the output"
    }
    set measured [metrics::db20 [expr {$before / $after}]]
    if {abs($measured - $step_db) > $step_tolerance_db} {
        error "the output moved by [format %.2f $measured] dB, not about $step_db dB"
    }

    set peak 0.0
    set settled $fall
    foreach point $points {
        lassign $point time amplitude
        if {$time <= $rise - $span + 1e-15 || $time > $next + 1e-15} {
            continue
        }
        set peak [expr {max($peak, $amplitude)}]
        if {$time > $fall && abs([metrics::db20_clipped [expr {$amplitude / $after}]]) > $band_db} {
            set settled $time
        }
    }
    if {$settled > $next - $span} {
        error "change does not settle within 0.1 dB before [format %.1f [expr {$next * 1e9}]] ns"
    }
    return [list [metrics::db20 [expr {$peak / $louder}]] [expr {$settled - $fall}]]
}

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {
        --carrier  number ""
        --prefix   text   glitch
        --vector   text   v(out)
        --opposite text   -
    } $::usage]
    set carrier [dict get $options --carrier]
    set prefix [dict get $options --prefix]
    set name [string tolower [dict get $options --vector]]
    if {!($carrier > 0.0)} {
        error "carrier frequency must be positive"
    }

    set plots [raw::load [dict get $options file]]
    if {[llength $plots] != 1} {
        error "expected one transient plot, found [llength $plots]"
    }
    set plot [lindex $plots 0]
    set times [raw::real $plot time]
    set values [raw::real $plot $name]
    metrics::check_time $times

    set feedthrough {}
    if {[dict exists $options --opposite]} {
        set opposite [raw::real $plot [string tolower [dict get $options --opposite]]]
        lassign [metrics::opposite_halves $values $opposite] values feedthrough
    }
    set changes [metrics::glitch_changes $plot]

    set points [metrics::sliding_envelope $times $values $carrier [lindex $times 0] [lindex $times end] $::offsets]
    set lines {}
    set glitches {}
    set settles {}
    foreach change $changes {
        lassign $change from to rise fall next
        set next [expr {min($next, [lindex $times end])}]
        set step [expr {$::lsb_db * ($to - $from)}]
        if {[catch {change_figures $points $carrier $rise $fall $next $step} figures]} {
            error "change $from to $to: $figures"
        }
        lassign $figures glitch settle
        lappend glitches $glitch
        lappend settles $settle
        lappend lines [metrics::figure ${prefix}_${from}_${to}_db $glitch %.4f]
        lappend lines [metrics::figure ${prefix}_settle_${from}_${to}_ns [expr {$settle * 1e9}] %.3f]
    }
    set lines [linsert $lines 0 \
        [metrics::figure ${prefix}_db [metrics::max_of $glitches] %.4f] \
        [metrics::figure ${prefix}_settle_ns [expr {[metrics::max_of $settles] * 1e9}] %.3f]]
    if {[llength $feedthrough] > 0} {
        set peak [metrics::max_of [lmap value $feedthrough {expr {abs($value)}}]]
        lappend lines [metrics::figure ${prefix}_feedthrough_mv [expr {$peak * 1e3}] %.3f]
    }
    return $lines
}

metrics::run glitch_post.tcl main $argv
