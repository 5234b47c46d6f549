# ==============================================================================
#  section_wiring.test  fixed wiring of the extracted atten_8
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set cells [file join $support::cases wiring_cells.spice]

proc wiring_log {text} {
    set path [support::path run.log]
    set channel [open $path w]
    puts -nonewline $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n$text"
    close $channel
    return $path
}

proc paths {shunt series} {
    wiring_log "shunt_path_ohm = $shunt\nseries_path_ohm = $series\n"
}

proc wiring {extracted schematic {cells ""}} {
    if {$cells eq ""} {
        set cells $::cells
    }
    set figures [support::measure section_wiring.tcl $extracted $schematic $cells]
    lmap name {shunt_extra_ohm series_extra_ohm wire_ohm wire_ff} {
        format %.3f [support::figure $figures $name]
    }
}

# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

# 4 ohm more in the shunt path, 2 more in the series path of which a
# quarter lies in the shunt measurement.
test wiring-known {shunt wiring and bridge capacitance} -body {
    wiring [paths 56.0 44.0] [paths 52.0 42.0]
} -result {4.000 2.000 3.500 55.000}

test wiring-order {extracted and schematic logs not interchangeable} -body {
    wiring [paths 52.0 42.0] [paths 56.0 44.0]
} -result {-4.000 -2.000 -3.500 55.000}

# ------------------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------------------

test wiring-missing-figure {series path not printed} -body {
    support::refused section_wiring.tcl [wiring_log "shunt_path_ohm = 56\n"] [paths 52 42] $cells
} -result refused

test wiring-garbled {path resistance not a number} -body {
    support::refused section_wiring.tcl [paths 56 4x4] [paths 52 42] $cells
} -result refused

test wiring-twice {figure printed twice} -body {
    set log [wiring_log "shunt_path_ohm = 56\nseries_path_ohm = 44\nshunt_path_ohm = 57\n"]
    support::refused section_wiring.tcl $log [paths 52 42] $cells
} -result refused

test wiring-no-cell {netlist without atten_8} -body {
    set path [support::path cells.spice]
    set channel [open $path w]
    puts $channel ".subckt atten_drv d vc vcn vdd vss\nCw0 a b 1e-12\n.ends atten_drv"
    close $channel
    support::refused section_wiring.tcl [paths 56 44] [paths 52 42] $path
} -result refused

test wiring-missing-log {no schematic log} -body {
    support::refused section_wiring.tcl [paths 56 44] [file join [support::scratch] absent.log] $cells
} -result refused

support::cleanup
cleanupTests
