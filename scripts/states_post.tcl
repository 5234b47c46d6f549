# ==============================================================================
#  states_post.tcl  attenuation steps of all states at one frequency
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {} "states_post.tcl FILE.raw"]
    set plots [raw::load [dict get $options file]]
    set table [metrics::state_table $plots]
    set frequencies [metrics::common_frequencies $plots]
    if {[llength $frequencies] != 1} {
        error "one frequency per plot expected, found [llength $frequencies]"
    }

    # attenuation per state
    set atten {}
    for {set state 0} {$state < 64} {incr state} {
        set s21 [lindex [raw::complex [dict get $table $state] s_2_1] 0]
        lappend atten [metrics::atten_db $s21]
    }

    # adjacent steps
    set steps {}
    for {set state 1} {$state < 64} {incr state} {
        lappend steps [expr {[lindex $atten $state] - [lindex $atten $state-1]}]
    }

    set lines {}
    lappend lines [metrics::figure step_min_db [metrics::min_of $steps]]
    lappend lines [metrics::figure step_max_db [metrics::max_of $steps]]
    for {set bit 0} {$bit < 6} {incr bit} {
        set step [expr {[lindex $atten [expr {1 << $bit}]] - [lindex $atten 0]}]
        lappend lines [metrics::figure bit${bit}_db $step]
    }
    return $lines
}

metrics::run states_post.tcl main $argv
