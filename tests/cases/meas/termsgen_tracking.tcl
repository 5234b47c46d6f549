# ==============================================================================
#  termsgen_tracking.tcl  synthetic tracking section run logs for tests
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] termsgen.tcl]

namespace eval termsgen_tracking {
    # Figures of every case unless overridden
    variable base {
        ron_ms3_ohm 4.0  ron_ms3_step_ohm 4.2  r1_unit_ohm 100.0  cport_mos_ff 200.0
    }
    variable base_band {
        dstep_drs_db_ohm 0.2  dstep_dcp_db_ff 0.001  dphase_dcp_deg_ff -0.05
    }
}

# Figures of one case: those of termsgen and the tracking ones, then
# overrides, which name a figure as termsgen::figures takes them.
proc termsgen_tracking::figures {overrides} {
    variable base
    variable base_band
    set own {}
    set added {}
    dict for {name value} $overrides {
        set stem [regsub {_[123]ghz$} $name ""]
        if {[dict exists $base $name] || [dict exists $base_band $stem]} {
            dict set added $name $value
        } else {
            dict set own $name $value
        }
    }
    set figures [dict merge [termsgen::figures $own] $base]
    foreach band $termsgen::bands {
        dict for {name value} $base_band {
            dict set figures ${name}_$band $value
        }
    }
    dict for {name value} $added {
        if {[dict exists $base_band $name]} {
            foreach band $termsgen::bands {
                dict set figures ${name}_$band $value
            }
        } else {
            dict set figures $name $value
        }
    }
    return $figures
}

# Writes FOLDER/CASE/run.log for every case, as termsgen::record does.
proc termsgen_tracking::record {folder overrides} {
    foreach case $termsgen::cases {
        set own {}
        if {[dict exists $overrides $case]} {
            set own [dict get $overrides $case]
        }
        file mkdir [file join $folder $case]
        set channel [open [file join $folder $case run.log] w]
        puts -nonewline $channel [termsgen::log_text [termsgen_tracking::figures $own]]
        close $channel
    }
    return $folder
}
