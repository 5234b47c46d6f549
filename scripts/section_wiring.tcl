# ==============================================================================
#  section_wiring.tcl  fixed wiring of an extracted 8 dB section
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]

namespace eval wiring {
    variable usage "section_wiring.tcl EXTRACTED_LOG SCHEMATIC_LOG EXTRACTED_CELLS \[--cell atten_8|atten_8t\]"
    variable path_figures {shunt_path_ohm series_path_ohm}
    variable port_figures {il_ref_db_2ghz phase_deg_3ghz}
}

# Capacitance between the pieces of each pair of nets inside one subcircuit,
# as a dict keyed by the pair.
proc wiring::capacitances {path cell pairs} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set totals [dict create]
    foreach pair $pairs {
        dict set totals $pair 0.0
    }
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match c* $first]} {
            lassign $words name node1 node2 value
            set nets [lsort [lmap node [list $node1 $node2] {regsub {__.*$} $node ""}]]
            foreach pair $pairs {
                if {$nets eq [lsort $pair]} {
                    dict set totals $pair [expr {[dict get $totals $pair]
                        + [metrics::number $value "$path: $name"]}]
                }
            }
        }
    }
    if {$found != 1} {
        error "$path holds $found $cell subcircuits, not one"
    }
    dict for {pair total} $totals {
        if {!($total > 0.0)} {
            error "$path: no capacitance between [join $pair { and }] in $cell"
        }
    }
    return $totals
}

# The shunt path tied at a and b holds half of each R1 arm, and the series
# path both arms, so the series arms' extra resistance counts a quarter.
proc wiring::main {arguments} {
    variable usage
    variable path_figures
    variable port_figures
    set cell atten_8
    if {[llength $arguments] == 5 && [lindex $arguments 3] eq "--cell"} {
        set cell [lindex $arguments 4]
        set arguments [lrange $arguments 0 2]
    }
    if {[llength $arguments] != 3 || $cell ni {atten_8 atten_8t}} {
        error "usage: $usage"
    }
    lassign $arguments extracted_log schematic_log cells
    set names $path_figures
    if {$cell eq "atten_8t"} {
        lappend names {*}$port_figures
    }
    set extracted [metrics::read_figures $extracted_log $names]
    set schematic [metrics::read_figures $schematic_log $names]
    set shunt [expr {[dict get $extracted shunt_path_ohm] - [dict get $schematic shunt_path_ohm]}]
    set series [expr {[dict get $extracted series_path_ohm] - [dict get $schematic series_path_ohm]}]
    if {$cell eq "atten_8"} {
        set capacitance [dict get [wiring::capacitances $cells $cell {{a b}}] {a b}]
        return [list \
            [metrics::figure shunt_extra_ohm $shunt] \
            [metrics::figure series_extra_ohm $series] \
            [metrics::figure wire_ohm [expr {$shunt - $series / 4.0}]] \
            [metrics::figure wire_ff [expr {$capacitance * 1e15}] %.2f]]
    }

    # MPA and MPB ground pa and pb in the attenuating state, so the strips
    # across MCA and MCB count at the ports with their wiring to vss.
    set totals [wiring::capacitances $cells $cell {{a b} {a pa} {a vss} {b pb} {b vss}}]
    set port [expr {([dict get $totals {a pa}] + [dict get $totals {a vss}]
        + [dict get $totals {b pb}] + [dict get $totals {b vss}]) / 2.0}]
    set loss [expr {[dict get $extracted il_ref_db_2ghz] - [dict get $schematic il_ref_db_2ghz]}]
    set phase [metrics::wrap180 [expr {[dict get $extracted phase_deg_3ghz]
        - [dict get $schematic phase_deg_3ghz]}]]
    return [list \
        [metrics::figure shunt_extra_ohm $shunt] \
        [metrics::figure series_extra_ohm $series] \
        [metrics::figure wire_ohm [expr {$shunt - $series / 4.0}]] \
        [metrics::figure arm_ohm [expr {$series / 2.0}]] \
        [metrics::figure wire_ff [expr {[dict get $totals {a b}] * 1e15}] %.2f] \
        [metrics::figure port_ff [expr {$port * 1e15}] %.2f] \
        [metrics::figure reference_loss_extracted_db [dict get $extracted il_ref_db_2ghz]] \
        [metrics::figure reference_loss_schematic_db [dict get $schematic il_ref_db_2ghz]] \
        [metrics::figure added_phase_extracted_deg [dict get $extracted phase_deg_3ghz]] \
        [metrics::figure added_phase_schematic_deg [dict get $schematic phase_deg_3ghz]] \
        [metrics::figure overhead_loss_db $loss] \
        [metrics::figure overhead_phase_deg $phase %.3f]]
}

metrics::run section_wiring.tcl wiring::main $argv
