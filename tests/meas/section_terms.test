# ==============================================================================
#  section_terms.test  section deviations split into terms
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::cases termsgen.tcl]
source [file join $support::cases termsgen_tracking.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Values of a run, keyed by case, band and name.
proc split_record {overrides args} {
    set folder [termsgen::record [support::path terms] $overrides]
    set csv [support::path terms.csv]
    set result [support::run section_terms.tcl $folder {*}$args --csv $csv]
    if {[dict get $result code] != 0} {
        error "section_terms.tcl failed: [string trim [dict get $result err]]"
    }
    set values [dict create]
    set lines [split [string trim [support::slurp $csv]] \n]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] case band name value
        dict set values $case,$band,$name $value
    }
    dict set values output [dict get $result out]
    return $values
}

proc pick {values case band args} {
    lmap name $args {format %.4f [dict get $values $case,$band,$name]}
}

proc refused_record {overrides args} {
    set skip {}
    if {[dict exists $args -skip]} {
        set skip [dict get $args -skip]
        dict unset args -skip
    }
    set folder [termsgen::record [support::path terms] $overrides $skip]
    support::refused section_terms.tcl $folder {*}$args
}

# Values of a tracking run, as split_record gives them.
proc tracking_record {overrides args} {
    set folder [termsgen_tracking::record [support::path terms] $overrides]
    set csv [support::path terms.csv]
    set result [support::run section_terms.tcl $folder --section tracking {*}$args --csv $csv]
    if {[dict get $result code] != 0} {
        error "section_terms.tcl failed: [string trim [dict get $result err]]"
    }
    set values [dict create]
    foreach line [lrange [split [string trim [support::slurp $csv]] \n] 1 end] {
        lassign [split $line ,] case band name value
        dict set values $case,$band,$name $value
    }
    dict set values output [dict get $result out]
    return $values
}

proc refused_tracking {overrides args} {
    set folder [termsgen_tracking::record [support::path terms] $overrides]
    support::refused section_terms.tcl $folder --section tracking {*}$args
}

# Wiring record as make section-wiring CELL=8t leaves it.
proc wiring_record {{figures {}}} {
    set all [dict merge {
        shunt_extra_ohm 1.25 series_extra_ohm 2.0 wire_ohm 1.0 arm_ohm 1.0 wire_ff 50.0 port_ff 50.0
        overhead_loss_db 0.2 overhead_phase_deg 1.5
    } $figures]
    set path [support::path wiring_8t.txt]
    set channel [open $path w]
    dict for {name value} $all {
        puts $channel "$name = $value"
    }
    close $channel
    return $path
}

# Switch 3 ohm against 2 at tt, passives 0.9 of tt, MS1 off 110 fF against
# 100, reference loss up 0.1 dB and its phase 0.5 deg later.
set crossing {
    ss_hot_plow {
        rsw_ms2_ohm 3.0  r2_unit_ohm 90.0  coff_ms1_ff 110.0  cc_unit_ff 450.0
        il_ref_db 0.4  phase_ref_deg -2.5  step_db 7.7  phase_deg 2.5
    }
}

# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

# dR = 3 + 1 - (2 + 1) * 0.9 = 1.3 ohm, dC = 110 + 50 - 150 * 0.9 = 25 fF
test terms-deviations {shunt and bridge deviations with wiring} -body {
    pick [split_record $crossing --wire-ohm 1 --wire-ff 50] ss_hot_plow "" \
        resistor_scale capacitor_scale shunt_ohm bridge_ff
} -result {0.9000 0.9000 1.3000 25.0000}

test terms-deviations-bare {no wiring on the schematic} -body {
    pick [split_record $crossing] ss_hot_plow "" shunt_ohm bridge_ff
} -result {1.2000 20.0000}

test terms-step-shares {step: -0.3 dB = reference, shunt, bridge and rest} -body {
    pick [split_record $crossing --wire-ohm 1 --wire-ff 50] ss_hot_plow 2ghz \
        step_deviation step_reference step_shunt step_bridge step_rest
} -result {-0.3000 -0.1000 -0.0650 -0.0250 -0.1100}

test terms-phase-shares {phase: 1.5 deg = reference, shunt, bridge and rest} -body {
    pick [split_record $crossing --wire-ohm 1 --wire-ff 50] ss_hot_plow 3ghz \
        phase_deviation phase_reference phase_shunt phase_bridge phase_rest
} -result {1.5000 0.5000 0.1300 0.5000 0.3700}

test terms-tt-zero {tt against itself leaves nothing} -body {
    set values [split_record $crossing --wire-ohm 1 --wire-ff 50]
    lmap value [pick $values tt 1ghz step_deviation step_reference step_shunt step_bridge \
        step_rest phase_deviation phase_reference phase_shunt phase_bridge phase_rest] {
        expr {abs($value) < 1e-9}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test terms-own-band {each band takes its own sensitivity} -body {
    set overrides [dict create ss_cold {rsw_ms2_ohm 2.5 dstep_dr_db_ohm_1ghz -0.02 dstep_dr_db_ohm_3ghz -0.08}]
    set values [split_record $overrides]
    list {*}[pick $values ss_cold 1ghz step_shunt] {*}[pick $values ss_cold 3ghz step_shunt]
} -result {-0.0100 -0.0400}

test terms-phase-wrap {added phase across 180 deg} -body {
    set overrides [dict create tt {phase_deg 179.0} ff_hot {phase_deg -179.0}]
    pick [split_record $overrides] ff_hot 2ghz phase_deviation phase_rest
} -result {2.0000 2.0000}

# ------------------------------------------------------------------------------
#  Tracking section
# ------------------------------------------------------------------------------

# MS3 5 ohm against 4 at tt, port capacitor 190 fF against 200, and the
# crossing above.
set tracking_crossing [dict create ss_hot_plow [concat [dict get $crossing ss_hot_plow] {
    ron_ms3_ohm 5.0  ron_ms3_step_ohm 5.2  r1_unit_ohm 90.0  cport_mos_ff 190.0
}]]

# dRs = 5 + 1 - (4 + 1) * 0.9 = 1.5 ohm, dCp = 190 + 50 - 250 * 0.9 = 15 fF
test terms-tracking-deviations {series arm and port deviations with wiring} -body {
    pick [tracking_record $tracking_crossing --wiring [wiring_record]] ss_hot_plow "" \
        shunt_ohm bridge_ff arm_scale series_ohm port_ff
} -result {1.3000 25.0000 0.9000 1.5000 15.0000}

test terms-tracking-bare {no wiring on the schematic} -body {
    pick [tracking_record $tracking_crossing] ss_hot_plow "" series_ohm port_ff
} -result {1.4000 10.0000}

test terms-tracking-step {step: -0.3 dB with series and port shares} -body {
    pick [tracking_record $tracking_crossing --wiring [wiring_record]] ss_hot_plow 2ghz \
        step_deviation step_reference step_shunt step_series step_bridge step_port step_rest
} -result {-0.3000 -0.1000 -0.0650 0.3000 -0.0250 0.0150 -0.4250}

test terms-tracking-phase {phase: 1.5 deg with a port share and no series share} -body {
    set values [tracking_record $tracking_crossing --wiring [wiring_record]]
    list {*}[pick $values ss_hot_plow 3ghz phase_deviation phase_reference phase_shunt \
        phase_bridge phase_port phase_rest] [dict exists $values ss_hot_plow,3ghz,phase_series]
} -result {1.5000 0.5000 0.1300 0.5000 -0.7500 1.1200 0}

test terms-tracking-overhead {drawn overhead from the wiring record} -body {
    set values [tracking_record {} --wiring [wiring_record {overhead_loss_db 0.3406 overhead_phase_deg -2.049}]]
    regexp -inline -line {^Drawn overhead.*$} [dict get $values output]
} -result {{Drawn overhead at tt, extracted less schematic: +0.341 dB of reference loss at 2 GHz, -2.05 deg of added phase at 3 GHz}}

test terms-tracking-columns {step and phase headings of a tracking table} -body {
    set values [tracking_record {}]
    regexp -inline -line {^\| Case +\| Step .*$} [dict get $values output]
} -match regexp -result {Shunt +\| Series +\| Bridge +\| Port +\| Rest +\| Phase +\| Deviation +\| Reference +\| Shunt +\| Bridge +\| Port +\| Rest +\|}

test terms-tracking-plain-record {a record without the tracking figures} -body {
    refused_record {} --section tracking
} -result refused

test terms-tracking-missing-figure {the port sensitivity not printed at one band} -body {
    set folder [termsgen_tracking::record [support::path terms] {}]
    set path [file join $folder ff_hot run.log]
    set text [support::slurp $path]
    regsub -line {^dphase_dcp_deg_ff_2ghz = .*$\n} $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    support::refused section_terms.tcl $folder --section tracking
} -result refused

test terms-tracking-garbled {a series sensitivity that is not a number} -body {
    refused_tracking {ss_cold {dstep_drs_db_ohm_3ghz 0.2x}}
} -result refused

test terms-tracking-gate-step {a gate step that left MS3 unchanged} -body {
    refused_tracking {ff_cold {ron_ms3_step_ohm 4.0}}
} -result refused

test terms-tracking-no-wiring {a wiring record that is not there} -body {
    refused_tracking {} --wiring [file join [support::scratch] absent.txt]
} -result refused

test terms-tracking-wiring-missing {a wiring record without the port wiring} -body {
    set path [wiring_record]
    set text [support::slurp $path]
    regsub -line {^port_ff = .*$\n} $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    refused_tracking {} --wiring $path
} -result refused

test terms-tracking-wiring-garbled {a wiring figure that is not a number} -body {
    refused_tracking {} --wiring [wiring_record {arm_ohm 3.1x}]
} -result refused

test terms-tracking-wiring-twice {wiring given on the command line and in a record} -body {
    refused_tracking {} --wiring [wiring_record] --wire-ohm 1
} -result refused

test terms-wiring-switched {a wiring record for a switched section} -body {
    refused_record {} --wiring [wiring_record]
} -result refused

test terms-bad-section {a section kind that does not exist} -body {
    refused_record {} --section shunt
} -result refused

# ------------------------------------------------------------------------------
#  Worst picks, in both orders
# ------------------------------------------------------------------------------

test terms-largest-negative {largest step deviation is the negative one} -body {
    set overrides [dict create ss_hot {step_db 8.3} ff_cold {step_db_3ghz 7.5}]
    regexp -inline -line {^Largest step.*$} [dict get [split_record $overrides] output]
} -result {{Largest step deviation: -0.500 dB at ff_cold, 3 GHz}}

test terms-largest-positive {largest step deviation is the positive one} -body {
    set overrides [dict create ss_hot {step_db_1ghz 8.5} ff_cold {step_db 7.7}]
    regexp -inline -line {^Largest step.*$} [dict get [split_record $overrides] output]
} -result {{Largest step deviation: +0.500 dB at ss_hot, 1 GHz}}

test terms-match-attenuating {worst S11 in the attenuating state at 3 GHz} -body {
    set overrides [dict create ff_hot {s11_ref_db_1ghz -20.0 s11_att_db_3ghz -15.0}]
    pick [split_record $overrides] ff_hot "" s11_db s22_db
} -result {-15.0000 -27.0000}

test terms-match-reference {worst S11 in the reference state at 1 GHz} -body {
    set overrides [dict create ff_hot {s11_ref_db_1ghz -15.0 s11_att_db_3ghz -20.0}]
    pick [split_record $overrides] ff_hot "" s11_db
} -result {-15.0000}

# ------------------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------------------

test terms-missing-case {a case without its run log} -body {
    refused_record {} -skip ff_hot_phigh
} -result refused

test terms-missing-figure {a figure not printed} -body {
    set folder [termsgen::record [support::path terms] {}]
    set path [file join $folder ss_cold run.log]
    set text [support::slurp $path]
    regsub -line {^coff_ms1_ff = .*$\n} $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    support::refused section_terms.tcl $folder
} -result refused

test terms-garbled-figure {a figure that is not a number} -body {
    refused_record {ff_cold {step_db_2ghz 7.9x}}
} -result refused

test terms-nan-figure {a figure that is nan} -body {
    refused_record {ff_cold {dphase_dc_deg_ff_3ghz nan}}
} -result refused

test terms-twice {a figure printed twice} -body {
    set folder [termsgen::record [support::path terms] {}]
    set channel [open [file join $folder tt run.log] a]
    puts $channel "rsw_ms2_ohm = 2.1"
    close $channel
    support::refused section_terms.tcl $folder
} -result refused

test terms-zero-unit {a resistor unit of zero} -body {
    refused_record {ss_hot {r2_unit_ohm 0.0}}
} -result refused

test terms-no-folder {no bench folder} -body {
    support::refused section_terms.tcl [file join [support::scratch] absent]
} -result refused

test terms-bad-option {wiring that is not a number} -body {
    refused_record {} --wire-ohm three
} -result refused

support::cleanup
cleanupTests
