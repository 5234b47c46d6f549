# ==============================================================================
#  sideband.test  supply ripple sideband from three S21 records
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Records are {vdd magnitude phase_deg}.
proc supply_raw {records} {
    set plots {}
    foreach record $records {
        lassign $record vdd magnitude phase
        set s21 [list [rawgen::polar $magnitude $phase]]
        lappend plots [rawgen::sp_plot {2e9} $s21 {{0.01 0.0}} {{0.01 0.0}} [dict create vdd $vdd]]
    }
    rawgen::write [support::path supply.raw] $plots
}

proc sideband {records} {
    dict get [support::measure sideband_post.tcl [supply_raw $records]] sideband_dbc
}

# S21 0.0100 dB apart at the supply extremes, nominal half way in dB.
set magnitude 0.5
set low     [list 1.77 $magnitude 30.0]
set nominal [list 1.80 [expr {$magnitude * 10 ** (0.005 / 20)}] 30.0]
set high    [list 1.83 [expr {$magnitude * 10 ** (0.01 / 20)}] 30.0]
set exact   [expr {20 * log10((10 ** (0.01 / 20) - 1) / (4 * 10 ** (0.005 / 20)))}]

# ------------------------------------------------------------------------------
#  Known answer in every plot order
# ------------------------------------------------------------------------------

set orders {
    {low nominal high}
    {high nominal low}
    {nominal low high}
    {nominal high low}
    {low high nominal}
    {high low nominal}
}
foreach order $orders {
    test sideband-order-[join $order -] "0.0100 dB apart gives -70.8 dBc, order $order" -body {
        sideband [lmap name $order {set $name}]
    } -match within -result {-70.8 0.05}
}

test sideband-exact {value to the last printed digit} -body {
    sideband [list $high $low $nominal]
} -match within -result [list $exact 1e-4]

test sideband-falling {S21 falling with supply gives the same level} -body {
    sideband [list [list 1.77 [lindex $high 1] 30.0] [list 1.80 [lindex $nominal 1] 30.0] [list 1.83 $magnitude 30.0]]
} -match within -result {-70.8 0.05}

test sideband-phase-only {equal magnitudes, 0.2 deg apart in phase} -body {
    sideband {{1.77 0.5 29.9} {1.80 0.5 30.0} {1.83 0.5 30.1}}
} -match within -result [list [expr {20 * log10(sin(0.1 * acos(-1) / 180) / 2)}] 1e-4]

test sideband-other-supply {3.3 V supply with the same records} -body {
    sideband [list [lreplace $high 0 0 3.33] [lreplace $low 0 0 3.27] [lreplace $nominal 0 0 3.30]]
} -match within -result {-70.8 0.05}

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

test sideband-two-plots {nominal record missing} -body {
    support::refusal sideband_post.tcl [supply_raw [list $low $high]]
} -match glob -result {*three plots expected*}

test sideband-same-supply {two records at the same supply} -body {
    support::refusal sideband_post.tcl [supply_raw [list $low $low $high]]
} -match glob -result {*not distinct*}

test sideband-lopsided {supplies not symmetric about nominal} -body {
    support::refusal sideband_post.tcl [supply_raw [list $low [lreplace $nominal 0 0 1.81] $high]]
} -match glob -result {*not symmetric*}

test sideband-no-vdd {vdd vector absent} -body {
    set plots {}
    foreach plot [list [rawgen::sp_plot {2e9} {{0.5 0}} {{0 0}} {{0 0}} {}]] {
        lappend plots $plot $plot $plot
    }
    support::refusal sideband_post.tcl [rawgen::write [support::path novdd.raw] $plots]
} -match glob -result {*vdd*not found*}

support::cleanup
cleanupTests
