# ==============================================================================
#  atten_8_strap.test  MS1 strap at port a, extracted with wire resistance
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set layout_cases [file join $support::root tests cases layout]

proc case_file {name} {
    file join $::layout_cases $name
}

proc strap_ohm {netlist net gate} {
    set figures [support::measure strap_resistance.tcl $netlist --net $net --gate $gate]
    format %.4f [support::figure $figures strap_ohm]
}

# Extracts atten_8 afresh, so that a stale netlist cannot pass.
proc extract_atten_8 {} {
    set root $support::root
    foreach built {build/layout/atten_8.gds build/xschem/atten_8.spice} {
        if {![file exists [file join $root $built]]} {
            error "$built is missing (run make netlist layout)"
        }
    }
    set netlist [file join $root build extracted atten_8.spice]
    file delete $netlist
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/atten_core.toml atten_8 2>@1} output]
    cd $here
    if {$status} {
        error "signoff extract failed: $output"
    }
    if {![file exists $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    return $netlist
}

# ------------------------------------------------------------------------------
#  Drawn cell
# ------------------------------------------------------------------------------

test strap-atten-8 {MS1 strap at port a, above zero and under 0.05 ohm} -body {
    set ohms [strap_ohm [extract_atten_8] a g1]
    if {$ohms > 0.0 && $ohms < 0.05} {
        set ohms in_range
    }
    set ohms
} -result in_range

test strap-no-wire {extraction without wire resistance is refused} -body {
    support::refusal strap_resistance.tcl [case_file atten_8_no_wire.spice] --net a --gate g1
} -result {strap_resistance.tcl: no wire resistance on net a}

# ------------------------------------------------------------------------------
#  Known networks
# ------------------------------------------------------------------------------

test strap-known-a {two parallel branches after a series piece} -body {
    strap_ohm [case_file strap_known.spice] a g
} -result 0.0300

test strap-known-b {series pieces to one finger node} -body {
    strap_ohm [case_file strap_known.spice] b g
} -result 0.0800

test strap-other-gate {terminals of another switch are wire} -body {
    support::refusal strap_resistance.tcl [case_file strap_known.spice] --net a --gate missing
} -result {strap_resistance.tcl: no switch terminal on net a}

# ------------------------------------------------------------------------------
#  Bad input
# ------------------------------------------------------------------------------

test strap-missing-file {a netlist that is not there} -body {
    support::refused strap_resistance.tcl [support::path absent.spice] --net a --gate g1
} -result refused

test strap-garbled-value {a resistor value that is not a number} -body {
    set text [support::slurp [case_file strap_known.spice]]
    set path [support::path garbled.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {"a__n2 0.02" "a__n2 0,02"} $text]
    close $channel
    support::refusal strap_resistance.tcl $path --net a --gate g
} -result {strap_resistance.tcl: not a number: '0,02'}

test strap-missing-option {no gate given} -body {
    support::refused strap_resistance.tcl [case_file strap_known.spice] --net a
} -result refused

support::cleanup
cleanupTests
