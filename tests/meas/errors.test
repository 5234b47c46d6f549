# ==============================================================================
#  errors.test  every script refuses damaged or absent raw files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::cases sweepgen.tcl]

# ------------------------------------------------------------------------------
#  Good inputs, one per script
# ------------------------------------------------------------------------------

proc ideal_model {state frequency} {
    list [expr {1.5 + 0.5 * $state}] [expr {0.01 * $state}] -30.0 -30.0
}

proc states_input {} {
    rawgen::write [support::path states.raw] [rawgen::state_plots {2e9} ideal_model]
}

proc sparams_input {} {
    rawgen::write [support::path sparams.raw] [rawgen::state_plots {1e9 2e9 3e9} ideal_model]
}

proc sideband_input {} {
    set plots {}
    foreach vdd {1.77 1.80 1.83} magnitude {0.5 0.5003 0.5006} {
        lappend plots [rawgen::sp_plot {2e9} [list [list $magnitude 0.0]] {{0.01 0.0}} {{0.01 0.0}} \
            [dict create vdd $vdd]]
    }
    rawgen::write [support::path sideband.raw] $plots
}

proc sideband_tran_input {} {
    set times [rawgen::time_axis 0.0 10e-12 2501]
    set rippled [rawgen::two_tone_am $times 0.4 1e9 1e8 1e-3 1e-3]
    set clean [rawgen::two_tone_am $times 0.4 1e9 1e8 0.0 0.0]
    set vectors [list [list time time $times] [list v(out_rippled) voltage $rippled] \
        [list v(out_clean) voltage $clean] [list ripple notype [lrepeat 2501 0.03]]]
    set plot [dict create plotname "Transient Analysis" flags real vectors $vectors]
    rawgen::write [support::path sideband_tran.raw] [list $plot]
}

proc p1db_cubic {x} {
    expr {0.5 * $x - 0.29 * $x * $x * $x}
}

proc p1db_input {} {
    sweepgen::write [support::path p1db.raw] {-20 -10 -5 0 2 4 6 8} p1db_cubic
}

proc settle_input {} {
    set times [rawgen::time_axis 0.0 5e-12 6001]
    set values [rawgen::settling_carrier $times 0.2 2e9 5e-9 1.0 2e-9]
    set plot [rawgen::tran_plot $times v(out) $values [dict create t_edge 5e-9 from_state 0 to_state 63]]
    rawgen::write [support::path settle.raw] [list $plot]
}

set scripts {
    states        {}
    sparams       {}
    sideband      {}
    sideband_tran {--carrier 1e9 --ripple 1e8 --start 2e-9 --periods 2}
    p1db          {--carrier 1e9 --cycles 5}
    settle        {--carrier 2e9}
}

# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------

foreach {name options} $scripts {
    set script ${name}_post.tcl
    set good [${name}_input]

    test errors-$name-good "$script accepts its undamaged input" -body {
        set result [support::run $script $good {*}$options]
        list [dict get $result code] [expr {[dict size [support::figures [dict get $result out]]] > 0}]
    } -result {0 1}

    foreach damage {truncated garbled count empty} {
        test errors-$name-$damage "$script refuses a $damage raw file" -body {
            support::refused $script [support::damaged $good $damage] {*}$options
        } -result refused
    }

    test errors-$name-missing "$script refuses a missing raw file" -body {
        support::refused $script [file join [support::scratch] absent.raw] {*}$options
    } -result refused

    test errors-$name-directory "$script refuses a folder as raw file" -body {
        support::refused $script [support::scratch] {*}$options
    } -result refused

    test errors-$name-unknown-option "$script refuses an unknown option" -body {
        support::refused $script $good {*}$options --bogus 1
    } -result refused
}

test errors-message-names-file {missing file named in the message} -body {
    support::refusal states_post.tcl /nonexistent/run.raw
} -match glob -result {*/nonexistent/run.raw*}

support::cleanup
cleanupTests
