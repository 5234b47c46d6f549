# ==============================================================================
#  sparams_post.tcl  band figures of all attenuator states
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {--lsb number 0.5} \
        "sparams_post.tcl FILE.raw \[--lsb DB\]"]
    set lsb [dict get $options --lsb]
    set plots [raw::load [dict get $options file]]
    set table [metrics::state_table $plots]
    set frequencies [metrics::common_frequencies $plots]

    # vectors per state
    for {set state 0} {$state < 64} {incr state} {
        set plot [dict get $table $state]
        set s21($state) [raw::complex $plot s_2_1]
        set s11($state) [raw::complex $plot s_1_1]
        set s22($state) [raw::complex $plot s_2_2]
    }

    set il_ref     {}
    set rms_error  {}
    set phase_peak {}
    set spread     {}
    set phase_rms  {}
    set s11_db     {}
    set s22_db     {}

    # per frequency
    set point 0
    foreach frequency $frequencies {
        set reference [lindex $s21(0) $point]
        set a0 [metrics::atten_db $reference]
        lappend il_ref $a0

        set attens [list $a0]
        set phases {}
        for {set state 1} {$state < 64} {incr state} {
            set s21_state [lindex $s21($state) $point]
            lappend attens [metrics::atten_db $s21_state]
            lappend phases [metrics::relative_phase_deg $s21_state $reference]
        }
        lappend rms_error [metrics::rms [metrics::step_errors $attens $lsb]]
        lappend phase_peak [metrics::max_of [lmap phase $phases {expr {abs($phase)}}]]
        lappend spread [expr {max(0.0, [metrics::max_of $phases]) - min(0.0, [metrics::min_of $phases])}]
        lappend phase_rms [metrics::rms $phases]

        for {set state 0} {$state < 64} {incr state} {
            lappend s11_db [metrics::db20_clipped [metrics::magnitude [lindex $s11($state) $point]]]
            lappend s22_db [metrics::db20_clipped [metrics::magnitude [lindex $s22($state) $point]]]
        }
        incr point
    }

    set worst [metrics::max_index $rms_error]
    set lines {}
    lappend lines [metrics::figure il_ref_db          [metrics::max_of $il_ref]]
    lappend lines [metrics::figure rms_error_db       [lindex $rms_error $worst]]
    lappend lines [metrics::figure rms_error_freq_ghz [expr {[lindex $frequencies $worst] / 1e9}]]
    lappend lines [metrics::figure phase_error_deg    [metrics::max_of $phase_peak]]
    lappend lines [metrics::figure phase_spread_deg   [metrics::max_of $spread]]
    lappend lines [metrics::figure phase_rms_deg      [metrics::max_of $phase_rms]]
    lappend lines [metrics::figure s11_db             [metrics::max_of $s11_db]]
    lappend lines [metrics::figure s22_db             [metrics::max_of $s22_db]]
    return $lines
}

metrics::run sparams_post.tcl main $argv
