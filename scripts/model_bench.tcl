# ==============================================================================
#  model_bench.tcl  Verilog-A model against the transistor chain
# ==============================================================================
#
# signoff runs this once for each corner (command bench "model"). Every
# simulation is its own: the sections alone (benches/model_sections.sp and
# benches/model_sections_16.sp), the transistor chain (benches/sparams.sp)
# and, with the elements fitted from the first, the Verilog-A chain
# (benches/model_chain.sp). It exits non-zero when a simulation or a fit
# fails.

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]
source [file join $here lib model.tcl]
source [file join $here lib decks.tcl]

namespace eval bench {
    # Deck, its sections with their ports, and the port of the DC return
    variable decks {
        model_sections {
            {atten_0p5 {1} atten_1 {2} atten_2 {3 4} atten_4 {5 6} atten_8 {7 8}} 9
        }
        model_sections_16 {
            {atten_8t {1 2}} ""
        }
    }

    # A fit that misses its own section's simulation by more than this, in
    # the 50 ohm fixture, has failed: the lumped form does not hold it.
    variable fit_limit_db  0.05
    variable fit_limit_deg 0.5

    variable compare_at {1e9 2e9 3e9}
}

# ------------------------------------------------------------------------------
#  Section fits
# ------------------------------------------------------------------------------

# Fits of the sections of one deck in both states, {fits return errors}.
# errors holds {section state dB degrees} of each fit against its
# simulation. return is empty where return_port is.
proc bench::fit_sections {raw sections return_port} {
    set plots [raw::load $raw]
    set by_state [dict create]
    foreach plot $plots {
        set bit [metrics::whole_constant $plot bit]
        if {$bit ni {0 1} || [dict exists $by_state $bit]} {
            error "$raw holds the states [dict keys $by_state] and $bit, not 0 and 1 once each"
        }
        dict set by_state $bit $plot
    }
    if {[lsort [dict keys $by_state]] ne {0 1}} {
        error "$raw does not hold both states"
    }

    set fits [dict create]
    set errors {}
    set port_return ""
    dict for {bit plot} $by_state {
        set state [expr {$bit ? "att" : "ref"}]
        set frequencies [raw::real $plot frequency]
        foreach {name ports} $sections {
            if {[llength $ports] == 1} {
                set port [lindex $ports 0]
                set s11 [raw::complex $plot s_${port}_$port]
                set admittances [lmap s $s11 {model::shunt_y $s}]
                set elements [model::fit_arm $frequencies $admittances]
                set simulated [lmap y $admittances {model::shunt_s21 $y}]
                set fitted [lmap frequency $frequencies {
                    model::shunt_s21 [model::arm_y $elements $frequency]
                }]
            } else {
                lassign $ports i j
                set simulated [raw::complex $plot s_${j}_$i]
                set elements [model::fit_series $frequencies [raw::complex $plot s_${i}_$i] \
                    [raw::complex $plot s_${i}_$j] $simulated [raw::complex $plot s_${j}_$j]]
                set fitted [lmap frequency $frequencies {model::series_s21 $elements $frequency}]
            }
            dict set fits $name $state $elements
            lappend errors [list $name $state {*}[model::s21_error $fitted $simulated]]
        }
        if {$return_port ne "" && $port_return eq ""} {
            set admittances [lmap s [raw::complex $plot s_${return_port}_$return_port] {
                model::shunt_y $s
            }]
            set port_return [model::fit_arm $frequencies $admittances]
            if {[dict get $port_return g] <= 0.0} {
                error "the port return's fit has no conductance"
            }
        }
    }
    return [list $fits $port_return $errors]
}

# ------------------------------------------------------------------------------
#  Chains
# ------------------------------------------------------------------------------

# S21 of each state at each compared frequency: dict state -> frequency -> S21.
proc bench::chain_s21 {raw frequencies} {
    set table [metrics::state_table [raw::load $raw]]
    set out [dict create]
    dict for {state plot} $table {
        set points [raw::real $plot frequency]
        set s21 [raw::complex $plot s_2_1]
        foreach target $frequencies {
            if {[catch {metrics::point_of $points $target} index]} {
                error "$raw: $index"
            }
            dict set out $state $target [lindex $s21 $index]
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc bench::main {arguments} {
    variable fit_limit_db
    variable fit_limit_deg
    variable compare_at
    if {[llength $arguments] != 0} {
        error "usage: model_bench.tcl (under signoff, with no arguments)"
    }
    set env [decks::environment]
    set run [dict get $env dir]
    decks::spiceinit $run
    decks::check_modules

    # Sections, both states
    variable decks
    set fits [dict create]
    set errors {}
    set port_return ""
    dict for {deck entry} $decks {
        lassign $entry sections return_port
        decks::run benches/$deck.sp $run $deck \
            -header [dict get $env header] -netlist [dict get $env netlist]
        lassign [bench::fit_sections [file join $run $deck.raw] $sections $return_port] \
            deck_fits deck_return deck_errors
        set fits [dict merge $fits $deck_fits]
        lappend errors {*}$deck_errors
        if {$deck_return ne ""} {
            set port_return $deck_return
        }
    }
    if {$port_return eq ""} {
        error "no deck gave the port return's fit"
    }
    decks::write [file join $run model_params.spice] [model::cards $fits $port_return \
        "corner [dict get $env corner], fitted from benches/model_sections.sp and model_sections_16.sp over 1 to 3 GHz"]
    set channel [open [file join $run model_fit.csv] w]
    puts $channel "section,state,fit_error_db,fit_error_deg"
    set worst_fit {"" "" 0.0 0.0}
    set worst_fit_deg 0.0
    foreach entry $errors {
        lassign $entry name state db deg
        puts $channel [format "%s,%s,%.6f,%.6f" $name $state $db $deg]
        if {$db > [lindex $worst_fit 2]} {
            set worst_fit $entry
        }
        set worst_fit_deg [expr {max($worst_fit_deg, $deg)}]
    }
    close $channel
    if {[lindex $worst_fit 2] > $fit_limit_db || $worst_fit_deg > $fit_limit_deg} {
        error [format "a section fit misses its simulation by %.3f dB (%s, %s) or %.3f degrees" \
            [lindex $worst_fit 2] [lindex $worst_fit 0] [lindex $worst_fit 1] $worst_fit_deg]
    }

    # Transistor chain, then the Verilog-A chain
    decks::run benches/sparams.sp $run sparams \
        -header [dict get $env header] -netlist [dict get $env netlist]
    set transistor [bench::chain_s21 [file join $run sparams.raw] $compare_at]
    decks::run benches/model_chain.sp $run model_chain \
        -vdd [dict get $env vdd] -temp [dict get $env temp]
    set model [bench::chain_s21 [file join $run model_chain.raw] $compare_at]

    # Comparison
    set channel [open [file join $run model_states.csv] w]
    puts $channel "state,frequency_hz,il_transistor_db,il_model_db,difference_db,phase_difference_deg"
    foreach target $compare_at {
        set il_transistor [dict create]
        set il_model [dict create]
        set phase [dict create]
        set zero [dict create]
        for {set state 0} {$state < 64} {incr state} {
            set t [dict get $transistor $state $target]
            set m [dict get $model $state $target]
            dict set il_transistor $state [metrics::atten_db $t]
            dict set il_model $state [metrics::atten_db $m]
            dict set phase $state [metrics::relative_phase_deg $m $t]
            dict set zero $state 0.0
            puts $channel [format "%d,%.0f,%.5f,%.5f,%.5f,%.4f" $state $target \
                [dict get $il_transistor $state] [dict get $il_model $state] \
                [expr {[dict get $il_model $state] - [dict get $il_transistor $state]}] \
                [dict get $phase $state]]
        }
        set worst($target) [model::worst_difference $il_model $il_transistor]
        set worst_phase($target) [model::worst_difference $phase $zero]
    }
    close $channel

    set lines {}
    lappend lines [format "model at %s: worst states %d at 2 GHz, %d at 1 GHz, %d at 3 GHz,\
        %d in phase; worst section fit %s (%s)" [dict get $env corner] \
        [lindex $worst(2e9) 1] [lindex $worst(1e9) 1] [lindex $worst(3e9) 1] \
        [lindex $worst_phase(2e9) 1] [lindex $worst_fit 0] [lindex $worst_fit 1]]
    lappend lines [metrics::figure model_error_db        [lindex $worst(2e9) 0]]
    lappend lines [metrics::figure model_error_1ghz_db   [lindex $worst(1e9) 0]]
    lappend lines [metrics::figure model_error_3ghz_db   [lindex $worst(3e9) 0]]
    lappend lines [metrics::figure model_phase_error_deg [lindex $worst_phase(2e9) 0] %.3f]
    lappend lines [metrics::figure model_fit_error_db    [lindex $worst_fit 2] %.5f]
    return $lines
}

if {[info script] eq $::argv0} {
    metrics::run model_bench.tcl bench::main $argv
}
