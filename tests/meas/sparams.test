# ==============================================================================
#  sparams.test  band figures over all states
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set sweep "lin 41 1e9 3e9"
set bands {1e9 2e9 3e9}

proc pad_figures {setup} {
    support::measure sparams_post.tcl [support::pad_raw $::sweep $setup]
}

proc pick {figures args} {
    lmap name $args {format %.4f [dict get $figures $name]}
}

# Overrides are {state band field amount} groups, added to the ideal pad
# (1.5 + 0.5 N dB, 0 degrees, S11 -30 dB, S22 -32 dB), and "*" matches any.
proc pad_model {overrides state frequency} {
    set band [lsearch -exact -real $::bands $frequency]
    set atten [expr {1.5 + 0.5 * $state}]
    set phase 0.0
    set s11 -30.0
    set s22 -32.0
    foreach {match_state match_band field amount} $overrides {
        if {($match_state eq "*" || $match_state == $state)
                && ($match_band eq "*" || $match_band == $band)} {
            set $field [expr {[set $field] + $amount}]
        }
    }
    list $atten $phase $s11 $s22
}

# Natural order with the given states moved to the front and to the back.
proc order {front back} {
    set middle {}
    for {set state 0} {$state < 64} {incr state} {
        if {$state ni $front && $state ni $back} {
            lappend middle $state
        }
    }
    concat $front $middle $back
}

proc synthetic {overrides {front {}} {back {}}} {
    set path [support::path sparams.raw]
    rawgen::write $path [rawgen::state_plots $::bands [list pad_model $overrides] [order $front $back]]
}

proc synthetic_figures {overrides {front {}} {back {}}} {
    support::measure sparams_post.tcl [synthetic $overrides $front $back]
}

# ------------------------------------------------------------------------------
#  Ideal pads from ngspice
# ------------------------------------------------------------------------------

test sparams-ideal {ideal pads over 1 to 3 GHz} -body {
    set figures [pad_figures ""]
    list {*}[pick $figures il_ref_db rms_error_db phase_error_deg phase_spread_deg phase_rms_deg] \
        [expr {[dict get $figures s11_db] < -200}] [expr {[dict get $figures s22_db] < -200}]
} -result {1.5000 0.0000 0.0000 0.0000 0.0000 1 1}

test sparams-known-error {+0.3 dB on state 5, -0.2 dB on state 40} -body {
    dict get [pad_figures "let extra\[5\] = 0.3\nlet extra\[40\] = -0.2"] rms_error_db
} -match within -result [list [expr {sqrt(0.13 / 63)}] 1e-4]

test sparams-swapped {states 1 and 2 exchanged} -body {
    dict get [pad_figures "let order\[1\] = 2\nlet order\[2\] = 1"] rms_error_db
} -match within -result [list [expr {sqrt(0.5 / 63)}] 1e-4]

test sparams-swapped-and-error {swap plus known error gives 0.1 dB} -body {
    set setup "let order\[1\] = 2\nlet order\[2\] = 1\nlet extra\[5\] = 0.3\nlet extra\[40\] = -0.2"
    dict get [pad_figures "let visit = 63 - vector(64)\n$setup"] rms_error_db
} -match within -result {0.1 1e-4}

test sparams-reference-loss {il_ref_db follows state 0 only} -body {
    dict get [pad_figures "let extra\[0\] = 0.4"] il_ref_db
} -match within -result {1.9 1e-4}

# ------------------------------------------------------------------------------
#  Phase
# ------------------------------------------------------------------------------

set phase_pair {5 * phase 2.0 9 * phase -3.5}

test sparams-phase-minus-first {+2.0 and -3.5 deg, -3.5 state first} -body {
    pick [synthetic_figures $phase_pair {9} {}] phase_error_deg phase_spread_deg phase_rms_deg
} -result [list 3.5000 5.5000 [format %.4f [expr {sqrt(16.25 / 63)}]]]

test sparams-phase-minus-last {+2.0 and -3.5 deg, -3.5 state last} -body {
    pick [synthetic_figures $phase_pair {} {9}] phase_error_deg phase_spread_deg phase_rms_deg
} -result [list 3.5000 5.5000 [format %.4f [expr {sqrt(16.25 / 63)}]]]

test sparams-phase-eight-first {-8 and +2 deg, -8 state first} -body {
    pick [synthetic_figures {30 * phase -8.0 12 * phase 2.0} {30} {12}] phase_error_deg phase_spread_deg
} -result {8.0000 10.0000}

test sparams-phase-eight-last {-8 and +2 deg, -8 state last} -body {
    pick [synthetic_figures {30 * phase -8.0 12 * phase 2.0} {12} {30}] phase_error_deg phase_spread_deg
} -result {8.0000 10.0000}

test sparams-phase-eight-low-state {-8 deg on a lower state than +2 deg} -body {
    pick [synthetic_figures {3 * phase -8.0 50 * phase 2.0}] phase_error_deg phase_spread_deg
} -result {8.0000 10.0000}

test sparams-phase-all-positive {spread includes the reference at 0} -body {
    pick [synthetic_figures {4 * phase 1.0 6 * phase 3.0}] phase_error_deg phase_spread_deg
} -result {3.0000 3.0000}

test sparams-phase-wrap {179 deg reference and -179 deg state are 2 deg apart} -body {
    pick [synthetic_figures {* * phase 179.0 7 * phase 2.0}] phase_error_deg phase_spread_deg
} -result {2.0000 2.0000}

test sparams-phase-worst-band-first {phase error at the first frequency} -body {
    pick [synthetic_figures {9 0 phase -3.5 9 * phase -1.0}] phase_error_deg phase_rms_deg
} -result [list 4.5000 [format %.4f [expr {4.5 / sqrt(63)}]]]

test sparams-phase-worst-band-last {phase error at the last frequency} -body {
    pick [synthetic_figures {9 2 phase -3.5 9 * phase -1.0}] phase_error_deg phase_rms_deg
} -result [list 4.5000 [format %.4f [expr {4.5 / sqrt(63)}]]]

# ------------------------------------------------------------------------------
#  Worst frequency and state
# ------------------------------------------------------------------------------

test sparams-rms-worst-first {largest error at 1 GHz} -body {
    pick [synthetic_figures {7 0 atten 0.4 7 1 atten 0.2 7 2 atten 0.2}] rms_error_db rms_error_freq_ghz
} -result [list [format %.4f [expr {0.4 / sqrt(63)}]] 1.0000]

test sparams-rms-worst-last {largest error at 3 GHz} -body {
    pick [synthetic_figures {7 0 atten 0.2 7 1 atten 0.2 7 2 atten 0.4}] rms_error_db rms_error_freq_ghz
} -result [list [format %.4f [expr {0.4 / sqrt(63)}]] 3.0000]

test sparams-il-worst-first {reference loss largest at 1 GHz} -body {
    pick [synthetic_figures {* 0 atten 0.7 * 2 atten 0.3}] il_ref_db rms_error_db
} -result {2.2000 0.0000}

test sparams-il-worst-last {reference loss largest at 3 GHz} -body {
    pick [synthetic_figures {* 0 atten 0.3 * 2 atten 0.7}] il_ref_db rms_error_db
} -result {2.2000 0.0000}

test sparams-match-worst-first-state {worst S11 and S22 on state 0, written first} -body {
    pick [synthetic_figures {0 1 s11 18.0 0 1 s22 17.0} {0} {}] s11_db s22_db
} -result {-12.0000 -15.0000}

test sparams-match-worst-last-state {worst S11 and S22 on state 63, written last} -body {
    pick [synthetic_figures {63 2 s11 18.0 63 0 s22 17.0} {} {63}] s11_db s22_db
} -result {-12.0000 -15.0000}

# ------------------------------------------------------------------------------
#  Set errors
# ------------------------------------------------------------------------------

test sparams-frequency-mismatch {one state swept over other frequencies} -body {
    set plots [rawgen::state_plots $::bands [list pad_model {}]]
    set odd [rawgen::state_plots {1e9 2e9 3.1e9} [list pad_model {}] {20}]
    lset plots 20 [lindex $odd 0]
    support::refusal sparams_post.tcl [rawgen::write [support::path mismatch.raw] $plots]
} -match glob -result {*frequency lists*}

test sparams-frequency-count {one state with fewer frequencies} -body {
    set plots [rawgen::state_plots $::bands [list pad_model {}]]
    set odd [rawgen::state_plots {1e9 2e9} [list pad_model {}] {20}]
    lset plots 20 [lindex $odd 0]
    support::refusal sparams_post.tcl [rawgen::write [support::path count.raw] $plots]
} -match glob -result {*number of frequencies*}

test sparams-missing-state {state 63 absent} -body {
    set plots [lrange [rawgen::state_plots $::bands [list pad_model {}]] 0 62]
    support::refusal sparams_post.tcl [rawgen::write [support::path missing.raw] $plots]
} -match glob -result {*missing: 63*}

test sparams-missing-vector {S22 not written} -body {
    set plots {}
    foreach plot [rawgen::state_plots $::bands [list pad_model {}]] {
        dict set plot vectors [lsearch -all -inline -not -index 0 [dict get $plot vectors] s_2_2]
        lappend plots $plot
    }
    support::refusal sparams_post.tcl [rawgen::write [support::path nos22.raw] $plots]
} -match glob -result {*s_2_2*not found*}

support::cleanup
cleanupTests
