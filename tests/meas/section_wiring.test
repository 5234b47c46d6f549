# ==============================================================================
#  section_wiring.test  fixed wiring of an extracted 8 dB section
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set cells [file join $support::cases wiring_cells.spice]
set cells_8t [file join $support::cases wiring_cells_8t.spice]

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
#  atten_8t, with the drawn overhead
# ------------------------------------------------------------------------------

proc paths_8t {shunt series loss phase} {
    wiring_log "shunt_path_ohm = $shunt\nseries_path_ohm = $series\nil_ref_db_1ghz = 0.5\nphase_deg_1ghz = 9.0\nil_ref_db_2ghz = $loss\nphase_deg_2ghz = 9.0\nil_ref_db_3ghz = 1.5\nphase_deg_3ghz = $phase\n"
}

proc wiring_8t {extracted schematic {cells ""}} {
    if {$cells eq ""} {
        set cells $::cells_8t
    }
    set figures [support::measure section_wiring.tcl $extracted $schematic $cells --cell atten_8t]
    lmap name {wire_ohm arm_ohm wire_ff port_ff overhead_loss_db overhead_phase_deg} {
        format %.3f [support::figure $figures $name]
    }
}

# Series arms 3 ohm each, ports (80 + 5 + 82 + 3) / 2 fF, and the overhead
# taken at 2 GHz for the loss and 3 GHz for the phase.
test wiring-8t-known {series arm, port wiring and drawn overhead} -body {
    wiring_8t [paths_8t 78.0 59.0 1.04 -6.0] [paths_8t 72.0 53.0 0.70 -4.0]
} -result {4.500 3.000 30.000 85.000 0.340 -2.000}

test wiring-8t-phase-wrap {added phase across 180 deg} -body {
    lindex [wiring_8t [paths_8t 78.0 59.0 1.04 -179.0] [paths_8t 72.0 53.0 0.70 179.0]] end
} -result {2.000}

test wiring-8t-no-overhead {atten_8t log without the reference loss} -body {
    support::refused section_wiring.tcl [paths 78 59] [paths_8t 72 53 0.7 -4] $cells_8t --cell atten_8t
} -result refused

test wiring-8t-garbled {added phase not a number} -body {
    support::refused section_wiring.tcl [paths_8t 78 59 1.04 -6.0x] [paths_8t 72 53 0.7 -4] \
        $cells_8t --cell atten_8t
} -result refused

test wiring-8t-no-port {netlist without the strips across MCA and MCB} -body {
    support::refused section_wiring.tcl [paths_8t 78 59 1.04 -6] [paths_8t 72 53 0.7 -4] \
        $cells --cell atten_8t
} -result refused

test wiring-8t-wrong-cell {atten_8 read where it has nothing across MS1} -body {
    support::refused section_wiring.tcl [paths 56 44] [paths 52 42] $cells_8t
} -result refused

test wiring-unknown-cell {a cell the script does not know} -body {
    support::refused section_wiring.tcl [paths 56 44] [paths 52 42] $cells --cell atten_4
} -result refused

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
