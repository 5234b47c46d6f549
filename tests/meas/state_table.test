# ==============================================================================
#  state_table.test  datasheet table of every state
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# 1.5 dB of loss, 0.5 dB per state, and 0.3 dB more on state 45
proc known_model {state frequency} {
    set extra [expr {$state == 45 ? 0.3 : 0.0}]
    list [expr {1.5 + 0.5 * $state + $extra}] 0.0 -30.0 -30.0
}

proc synthetic {{states {}} {frequencies {1e9 2e9 3e9}}} {
    set path [support::path sparams.raw]
    rawgen::write $path [rawgen::state_plots $frequencies known_model $states]
}

proc table_of {args} {
    set result [support::run state_table.tcl {*}$args]
    if {[dict get $result code] != 0} {
        error [string trim [dict get $result err]]
    }
    return [split [string trim [dict get $result out]] \n]
}

# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------

test state-table-known {relative attenuation by row D5..D3 and column D2..D0} -body {
    set lines [table_of [synthetic]]
    list [llength $lines] [lindex $lines 2] [lindex $lines 7]
} -result [list 10 \
    "| 000             |  0.00 |  0.50 |  1.00 |  1.50 |  2.00 |  2.50 |  3.00 |  3.50 |" \
    "| 101             | 20.00 | 20.50 | 21.00 | 21.50 | 22.00 | 22.80 | 23.00 | 23.50 |"]

test state-table-frequency {the table is taken at the frequency asked} -body {
    lindex [table_of [synthetic] --frequency 3e9] 9
} -result "| 111             | 28.00 | 28.50 | 29.00 | 29.50 | 30.00 | 30.50 | 31.00 | 31.50 |"

test state-table-no-point {a frequency that is not in the file fails} -body {
    support::refusal state_table.tcl [synthetic] --frequency 2.5e9
} -match glob -result {*no point at 2.5 GHz*}

test state-table-missing {a missing raw file fails} -body {
    support::refused state_table.tcl [support::path none.raw]
} -result refused

test state-table-state-missing {a raw file without state 63 fails} -body {
    set states {}
    for {set state 0} {$state < 63} {incr state} {
        lappend states $state
    }
    support::refusal state_table.tcl [synthetic $states]
} -match glob -result {*states missing: 63*}

test state-table-garbled {a garbled raw file fails} -body {
    set raw [synthetic]
    set bad [support::path bad.raw]
    set channel [open $bad w]
    puts -nonewline $channel [support::damaged $raw garbled]
    close $channel
    support::refused state_table.tcl $bad
} -result refused

support::cleanup
cleanupTests
