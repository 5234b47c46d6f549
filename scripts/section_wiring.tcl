# ==============================================================================
#  section_wiring.tcl  fixed wiring of the extracted atten_8
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]

namespace eval wiring {
    variable usage "section_wiring.tcl EXTRACTED_LOG SCHEMATIC_LOG EXTRACTED_CELLS"
}

# Figures of a terms_wiring run log, each printed exactly once.
proc wiring::read_log {path} {
    if {![file isfile $path]} {
        error "run log not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(shunt_path_ohm|series_path_ohm)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$path: $name printed twice"
            }
            dict set figures $name [metrics::number $value "$path: $name"]
        }
    }
    foreach name {shunt_path_ohm series_path_ohm} {
        if {![dict exists $figures $name]} {
            error "$path: $name not printed"
        }
    }
    return $figures
}

# Capacitance between the pieces of nets a and b inside subcircuit atten_8.
proc wiring::bridge_capacitance {path} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found 0
    set total 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "atten_8"}]
            incr found $inside
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match c* $first]} {
            lassign $words name node1 node2 value
            set nets [lmap node [list $node1 $node2] {regsub {__.*$} $node ""}]
            if {[lsort $nets] eq {a b}} {
                set total [expr {$total + [metrics::number $value "$path: $name"]}]
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found atten_8 subcircuits, not one"
    }
    if {!($total > 0.0)} {
        error "$path: no capacitance between a and b in atten_8"
    }
    return $total
}

# The shunt path tied at a and b holds half of each R1 arm, and the series
# path both arms, so the series arms' extra resistance counts a quarter.
proc wiring::main {arguments} {
    variable usage
    if {[llength $arguments] != 3} {
        error "usage: $usage"
    }
    lassign $arguments extracted_log schematic_log cells
    set extracted [wiring::read_log $extracted_log]
    set schematic [wiring::read_log $schematic_log]
    set shunt [expr {[dict get $extracted shunt_path_ohm] - [dict get $schematic shunt_path_ohm]}]
    set series [expr {[dict get $extracted series_path_ohm] - [dict get $schematic series_path_ohm]}]
    set capacitance [wiring::bridge_capacitance $cells]
    return [list \
        [metrics::figure shunt_extra_ohm $shunt] \
        [metrics::figure series_extra_ohm $series] \
        [metrics::figure wire_ohm [expr {$shunt - $series / 4.0}]] \
        [metrics::figure wire_ff [expr {$capacitance * 1e15}] %.2f]]
}

metrics::run section_wiring.tcl wiring::main $argv
