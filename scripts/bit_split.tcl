# ==============================================================================
#  bit_split.tcl  chain step error and added phase split by bit
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

namespace eval bits {
    variable lsb 0.5
    variable labels {0.5 1 2 4 8 16}
    variable bands {1e9 2e9 3e9}
    variable usage "bit_split.tcl --case NAME=FILE.raw ... \[--csv FILE\]"
}

# ------------------------------------------------------------------------------
#  One case
# ------------------------------------------------------------------------------

# Attenuation and phase of every state at every frequency point, as lists
# indexed by point and then by state.
proc bits::states {path} {
    set plots [raw::load $path]
    set table [metrics::state_table $plots]
    set frequencies [metrics::common_frequencies $plots]
    for {set state 0} {$state < 64} {incr state} {
        set s21($state) [raw::complex [dict get $table $state] s_2_1]
    }
    set attens {}
    set phases {}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set reference [lindex $s21(0) $point]
        set row_atten {}
        set row_phase {}
        for {set state 0} {$state < 64} {incr state} {
            set value [lindex $s21($state) $point]
            lappend row_atten [metrics::atten_db $value]
            lappend row_phase [metrics::relative_phase_deg $value $reference]
        }
        lappend attens $row_atten
        lappend phases $row_phase
    }
    return [list $frequencies $attens $phases]
}

# Step errors of states 1 to 63 built from the single-bit errors, leaving
# out the bits in skip.
proc bits::superposed {bit_errors {skip {}}} {
    set errors {}
    for {set state 1} {$state < 64} {incr state} {
        set sum 0.0
        for {set bit 0} {$bit < 6} {incr bit} {
            if {($state >> $bit) & 1 && $bit ni $skip} {
                set sum [expr {$sum + [lindex $bit_errors $bit]}]
            }
        }
        lappend errors $sum
    }
    return $errors
}

proc bits::analyse {path} {
    variable lsb
    variable bands
    lassign [bits::states $path] frequencies attens phases

    # single-bit errors and phases at every point
    set bit_errors {}
    set bit_phases {}
    foreach row_atten $attens row_phase $phases {
        set errors {}
        set angles {}
        for {set bit 0} {$bit < 6} {incr bit} {
            set state [expr {1 << $bit}]
            lappend errors [expr {[lindex $row_atten $state] - [lindex $row_atten 0] - $lsb * $state}]
            lappend angles [lindex $row_phase $state]
        }
        lappend bit_errors $errors
        lappend bit_phases $angles
    }

    # rms_error as sparams_post.tcl gives it, and its superposed parts
    set rms {}
    foreach row_atten $attens {
        lappend rms [metrics::rms [metrics::step_errors $row_atten $lsb]]
    }
    set worst [metrics::max_index $rms]
    set errors_at_worst [lindex $bit_errors $worst]
    set superposed [metrics::rms [bits::superposed $errors_at_worst]]
    set without {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend without [metrics::rms [bits::superposed $errors_at_worst [list $bit]]]
    }
    set drops [lmap value $without {expr {$superposed - $value}}]
    set dominant [metrics::max_index $drops]

    # added_phase, its state and point
    set peaks {}
    set peak_states {}
    foreach row_phase $phases {
        set magnitudes [lmap phase [lrange $row_phase 1 end] {expr {abs($phase)}}]
        set index [metrics::max_index $magnitudes]
        lappend peaks [lindex $magnitudes $index]
        lappend peak_states [expr {$index + 1}]
    }
    set phase_point [metrics::max_index $peaks]
    set phase_state [lindex $peak_states $phase_point]
    set phase_value [lindex $phases $phase_point $phase_state]
    set phase_sum 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($phase_state >> $bit) & 1} {
            set phase_sum [expr {$phase_sum + [lindex $bit_phases $phase_point $bit]}]
        }
    }

    set result [dict create \
        rms_error_db [lindex $rms $worst] \
        rms_error_ghz [expr {[lindex $frequencies $worst] / 1e9}] \
        rms_superposed_db $superposed \
        rms_dominant_bit $dominant \
        rms_without_dominant_db [lindex $without $dominant] \
        phase_error_deg $phase_value \
        phase_error_ghz [expr {[lindex $frequencies $phase_point] / 1e9}] \
        phase_error_state $phase_state \
        phase_superposed_deg $phase_sum]
    foreach band $bands {
        set point [metrics::point_of $frequencies $band]
        dict set result errors,$band [lindex $bit_errors $point]
        dict set result phases,$band [lindex $bit_phases $point]
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

proc bits::main {arguments} {
    variable labels
    variable bands
    variable usage

    set cases {}
    set csv ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word ni {--case --csv}} {
            error "unexpected argument $word\nusage: $usage"
        }
        if {[llength $arguments] == 0} {
            error "option $word needs a value\nusage: $usage"
        }
        set arguments [lassign $arguments value]
        if {$word eq "--csv"} {
            set csv $value
        } elseif {![regexp {^([A-Za-z0-9_]+)=(.+)$} $value -> name path]} {
            error "--case takes NAME=FILE.raw, got '$value'"
        } elseif {[dict exists $cases $name]} {
            error "case $name given twice"
        } else {
            dict set cases $name $path
        }
    }
    if {[dict size $cases] == 0} {
        error "no case given\nusage: $usage"
    }

    set results [dict create]
    dict for {name path} $cases {
        if {[catch {bits::analyse $path} result]} {
            error "case $name: $result"
        }
        dict set results $name $result
    }

    # bits at each band
    set text {}
    set bit_header [concat Case [lmap label $labels {format "e%s" $label}] \
        [lmap label $labels {format "p%s" $label}]]
    foreach band $bands {
        set rows {}
        dict for {name result} $results {
            set row [list $name]
            foreach value [dict get $result errors,$band] {
                lappend row [format %+.3f $value]
            }
            foreach value [dict get $result phases,$band] {
                lappend row [format %+.2f $value]
            }
            lappend rows $row
        }
        lappend text "Single-bit step error e (dB) and added phase p (deg) at\
            [format %g [expr {$band / 1e9}]] GHz" ""
        lappend text [metrics::pipe_table $bit_header $rows] ""
    }

    # chain figures and the bits that set them
    set rows {}
    dict for {name result} $results {
        lappend rows [list $name \
            [format %.3f [dict get $result rms_error_db]] \
            [format %g [dict get $result rms_error_ghz]] \
            [format %.3f [dict get $result rms_superposed_db]] \
            [lindex $labels [dict get $result rms_dominant_bit]] \
            [format %.3f [dict get $result rms_without_dominant_db]] \
            [format %+.2f [dict get $result phase_error_deg]] \
            [format %g [dict get $result phase_error_ghz]] \
            [dict get $result phase_error_state] \
            [format %+.2f [dict get $result phase_superposed_deg]]]
    }
    lappend text "RMS error and added phase, with the single-bit sums" ""
    lappend text [metrics::pipe_table {Case "RMS (dB)" GHz "Sum (dB)" Bit "Without (dB)" \
        "Phase (deg)" GHz State "Sum (deg)"} $rows]

    if {$csv ne ""} {
        set lines [list case,band,name,value]
        dict for {name result} $results {
            dict for {key value} $result {
                if {[string match *,* $key]} {
                    lassign [split $key ,] quantity band
                    foreach label $labels item $value {
                        lappend lines "$name,$band,${quantity}_$label,$item"
                    }
                } else {
                    lappend lines "$name,,$key,$value"
                }
            }
        }
        set channel [open $csv w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $text
}

metrics::run bit_split.tcl bits::main $argv
