# ==============================================================================
#  termsgen.tcl  synthetic section bench run logs for tests
# ==============================================================================

namespace eval termsgen {
    variable cases {tt ss_cold ss_hot ff_hot ff_cold ss_hot_plow ff_cold_phigh
        ff_hot_lowv ss_cold_plow ff_hot_phigh ff_cold_lowv ss_hot_highv_plow}
    variable bands {1ghz 2ghz 3ghz}

    # Figures of every case unless overridden
    variable base {
        ron_ms1_ohm 2.0  rsw_ms2_ohm 2.0  coff_ms1_ff 100.0  r2_unit_ohm 100.0  cc_unit_ff 500.0
    }
    variable base_band {
        step_db 8.0  phase_deg 1.0  il_ref_db 0.3  phase_ref_deg -2.0
        s11_ref_db -25.0  s11_att_db -26.0  s22_ref_db -27.0  s22_att_db -28.0
        dstep_dr_db_ohm -0.05  dphase_dr_deg_ohm 0.1  dstep_dc_db_ff -0.001  dphase_dc_deg_ff 0.02
    }
}

# Figures of one case: the base, then overrides. An override name without
# a band suffix sets that figure at every band.
proc termsgen::figures {overrides} {
    variable base
    variable base_band
    variable bands
    set figures $base
    foreach band $bands {
        dict for {name value} $base_band {
            dict set figures ${name}_$band $value
        }
    }
    dict for {name value} $overrides {
        if {[dict exists $base_band $name]} {
            foreach band $bands {
                dict set figures ${name}_$band $value
            }
        } elseif {[dict exists $figures $name]} {
            dict set figures $name $value
        } else {
            error "unknown figure $name"
        }
    }
    return $figures
}

# A run log as ngspice writes it, with lines around the figures.
proc termsgen::log_text {figures} {
    set text "Circuit: * run at tt, 1.8 v, 27 c\n"
    append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    dict for {name value} $figures {
        if {[regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
            append text [format "%s = %.10e\n" $name $value]
        } else {
            append text "$name = $value\n"
        }
    }
    append text "Note: Simulation executed from .control section\n"
    return $text
}

# Writes FOLDER/CASE/run.log for every case. overrides maps a case to its
# figure overrides; skip lists cases left without a log.
proc termsgen::record {folder overrides {skip {}}} {
    variable cases
    foreach case $cases {
        if {$case in $skip} {
            continue
        }
        set own {}
        if {[dict exists $overrides $case]} {
            set own [dict get $overrides $case]
        }
        file mkdir [file join $folder $case]
        set channel [open [file join $folder $case run.log] w]
        puts -nonewline $channel [termsgen::log_text [termsgen::figures $own]]
        close $channel
    }
    return $folder
}
