# ==============================================================================
#  state_table.tcl  attenuation of every state as a table
# ==============================================================================
#
# Usage: tclsh scripts/state_table.tcl SPARAMS.raw [--frequency HZ]
#
# Prints a reStructuredText grid of the attenuation of each state relative
# to state 0, rows by D5..D3 and columns by D2..D0, for the datasheet.

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {--frequency number 2e9} \
        "state_table.tcl FILE.raw \[--frequency HZ\]"]
    set target [dict get $options --frequency]
    set table [metrics::state_table [raw::load [dict get $options file]]]
    set frequencies [metrics::common_frequencies [dict values $table]]
    set index [metrics::point_of $frequencies $target]

    set reference [metrics::atten_db [lindex [raw::complex [dict get $table 0] s_2_1] $index]]
    set header "| D5..D3 / D2..D0 |"
    set rule "|-----------------|"
    for {set low 0} {$low < 8} {incr low} {
        append header [format " %5s |" [format %03b $low]]
        append rule "-------|"
    }
    set lines [list $header $rule]
    for {set high 0} {$high < 8} {incr high} {
        set line [format "| %-15s |" [format %03b $high]]
        for {set low 0} {$low < 8} {incr low} {
            set state [expr {8 * $high + $low}]
            set a [metrics::atten_db [lindex [raw::complex [dict get $table $state] s_2_1] $index]]
            append line [format " %5.2f |" [expr {$a - $reference}]]
        }
        lappend lines $line
    }
    return $lines
}

metrics::run state_table.tcl main $argv
