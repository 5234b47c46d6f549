# ==============================================================================
#  bit_split.test  chain step error and added phase by bit
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set bands {1e9 2e9 3e9}

# Each bit adds its own error and phase, a {bit value ...} list that holds
# at every band, or {band {bit value ...}} groups where bands differ.
proc bit_value {spec band bit} {
    if {[dict exists $spec $band]} {
        set spec [dict get $spec $band]
    }
    if {[dict exists $spec $bit]} {
        return [dict get $spec $bit]
    }
    return 0.0
}

proc chain_model {errors phases state frequency} {
    set atten [expr {1.5 + 0.5 * $state}]
    set phase 0.0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($state >> $bit) & 1} {
            set atten [expr {$atten + [bit_value $errors $frequency $bit]}]
            set phase [expr {$phase + [bit_value $phases $frequency $bit]}]
        }
    }
    list $atten $phase -30.0 -32.0
}

proc chain_raw {errors phases {frequencies {}} {order {}}} {
    if {[llength $frequencies] == 0} {
        set frequencies $::bands
    }
    set path [support::path sparams.raw]
    rawgen::write $path [rawgen::state_plots $frequencies [list chain_model $errors $phases] $order]
}

# Values keyed by case, band and name.
proc split_chain {args} {
    set csv [support::path bits.csv]
    set result [support::run bit_split.tcl {*}$args --csv $csv]
    if {[dict get $result code] != 0} {
        error "bit_split.tcl failed: [string trim [dict get $result err]]"
    }
    set values [dict create]
    foreach line [lrange [split [string trim [support::slurp $csv]] \n] 1 end] {
        lassign [split $line ,] case band name value
        dict set values $case,$band,$name $value
    }
    return $values
}

proc pick {values case band args} {
    lmap name $args {
        set value [dict get $values $case,$band,$name]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.4f $value]
        }
        set value
    }
}

set bit_names {errors_0.5 errors_1 errors_2 errors_4 errors_8 errors_16}
set phase_names {phases_0.5 phases_1 phases_2 phases_4 phases_8 phases_16}

# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

test bits-errors {single-bit errors with their signs} -body {
    set raw [chain_raw {0 0.01 1 -0.02 2 0.03 3 -0.04 4 0.1 5 -0.2} {}]
    pick [split_chain --case tt=$raw] tt 2e9 {*}$::bit_names
} -result {0.0100 -0.0200 0.0300 -0.0400 0.1000 -0.2000}

test bits-phases {single-bit phases with their signs} -body {
    set raw [chain_raw {} {0 0.5 1 -0.25 4 2.0 5 -3.0}]
    pick [split_chain --case tt=$raw] tt 3e9 {*}$::phase_names
} -result {0.5000 -0.2500 0.0000 0.0000 2.0000 -3.0000}

test bits-own-band {each band keeps its own errors} -body {
    set raw [chain_raw {1e9 {5 0.1} 2e9 {5 0.2} 3e9 {5 0.3}} {}]
    set values [split_chain --case ss_hot=$raw]
    lmap band $::bands {lindex [pick $values ss_hot $band errors_16] 0}
} -result {0.1000 0.2000 0.3000}

# Errors of 0.1 dB on the 8 dB bit and 0.2 dB on the 16 dB bit: states
# 16 to 31 err 0.1, 32 to 47 0.2 and 48 to 63 0.3, so the RMS over 63
# states is sqrt(16 * (0.01 + 0.04 + 0.09) / 63).
test bits-rms {RMS error matches its single-bit sum} -body {
    set raw [chain_raw {4 0.1 5 0.2} {}]
    pick [split_chain --case tt=$raw] tt "" rms_error_db rms_superposed_db
} -result [lrepeat 2 [format %.4f [expr {sqrt(16 * 0.14 / 63)}]]]

test bits-rms-band-high {worst RMS at 3 GHz} -body {
    set raw [chain_raw {1e9 {5 0.1} 2e9 {5 0.05} 3e9 {5 0.3}} {}]
    pick [split_chain --case tt=$raw] tt "" rms_error_ghz
} -result {3.0000}

test bits-rms-band-low {worst RMS at 1 GHz} -body {
    set raw [chain_raw {1e9 {5 0.3} 2e9 {5 0.05} 3e9 {5 0.1}} {}]
    pick [split_chain --case tt=$raw] tt "" rms_error_ghz
} -result {1.0000}

test bits-dominant-16 {16 dB bit sets the RMS error} -body {
    set raw [chain_raw {4 0.1 5 0.3} {}]
    pick [split_chain --case tt=$raw] tt "" rms_dominant_bit rms_without_dominant_db
} -result [list 5 [format %.4f [expr {sqrt(32 * 0.01 / 63)}]]]

test bits-dominant-8 {8 dB bit sets the RMS error} -body {
    set raw [chain_raw {4 0.3 5 0.1} {}]
    pick [split_chain --case tt=$raw] tt "" rms_dominant_bit
} -result {4}

test bits-phase-negative {largest added phase is negative} -body {
    set raw [chain_raw {} {0 0.01 1 0.02 2 0.04 3 0.08 4 2.0 5 -3.0}]
    pick [split_chain --case tt=$raw] tt "" phase_error_deg phase_error_state phase_superposed_deg
} -result {-3.0000 32 -3.0000}

test bits-phase-positive {largest added phase is positive} -body {
    set raw [chain_raw {} {0 -0.01 1 -0.02 2 -0.04 3 -0.08 4 4.0 5 -3.0}]
    pick [split_chain --case tt=$raw] tt "" phase_error_deg phase_error_state
} -result {4.0000 16}

test bits-phase-band {largest added phase at 1 GHz} -body {
    set raw [chain_raw {} {1e9 {0 0.01 1 0.02 2 0.04 3 -5.0 4 0.1 5 0.2} 2e9 {3 1.0} 3e9 {3 4.0}}]
    pick [split_chain --case tt=$raw] tt "" phase_error_deg phase_error_ghz phase_error_state
} -result {-5.0000 1.0000 8}

test bits-cases {two cases kept apart, states in any order} -body {
    set order {}
    for {set state 63} {$state >= 0} {incr state -1} {
        lappend order $state
    }
    set first [chain_raw {0 0.05} {}]
    set second [chain_raw {0 -0.05} {} {} $order]
    set values [split_chain --case ss_hot_plow=$first --case ff_cold_phigh=$second]
    concat [pick $values ss_hot_plow 1e9 errors_0.5] [pick $values ff_cold_phigh 1e9 errors_0.5]
} -result {0.0500 -0.0500}

# ------------------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------------------

test bits-missing-state {state 32 absent} -body {
    set order {}
    for {set state 0} {$state < 64} {incr state} {
        if {$state != 32} {
            lappend order $state
        }
    }
    support::refused bit_split.tcl --case tt=[chain_raw {} {} {} $order]
} -result refused

test bits-no-band {no point at 2 GHz} -body {
    support::refused bit_split.tcl --case tt=[chain_raw {} {} {1e9 2.5e9 3e9}]
} -result refused

test bits-garbled {a value that is not a number} -body {
    support::refused bit_split.tcl --case tt=[support::damaged [chain_raw {} {}] garbled]
} -result refused

test bits-truncated {file cut short} -body {
    support::refused bit_split.tcl --case tt=[support::damaged [chain_raw {} {}] truncated]
} -result refused

test bits-missing-file {raw file absent} -body {
    support::refused bit_split.tcl --case tt=[file join [support::scratch] absent.raw]
} -result refused

test bits-no-case {no case given} -body {
    support::refused bit_split.tcl
} -result refused

test bits-bad-case {case without a file} -body {
    support::refused bit_split.tcl --case tt
} -result refused

test bits-case-twice {the same case twice} -body {
    set raw [chain_raw {} {}]
    support::refused bit_split.tcl --case tt=$raw --case tt=$raw
} -result refused

support::cleanup
cleanupTests
