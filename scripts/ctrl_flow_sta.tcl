# ==============================================================================
#  ctrl_flow_sta.tcl  routed atten_ctrl timed or measured in openroad
# ==============================================================================

# Run as openroad -exit -no_init -threads 1 with CTRL_STEP set to timing (and
# CTRL_LIB, CTRL_SDC, CTRL_SPEF) or to layout. Figures are printed as lines
# "figure NAME VALUE" for scripts/ctrl_flow.tcl.

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name is not measured ($value)"
    }
    if {[string is integer -strict $value]} {
        puts "figure $name $value"
    } else {
        puts [format "figure %s %.4f" $name $value]
    }
}

proc ns {seconds} {
    expr {$seconds * 1e9}
}

# Worst path end of the given kind from (-from) or to (-to) a set of ports
proc worst_end {direction ports delay} {
    set ends [find_timing_paths $direction $ports -path_delay $delay \
        -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
        error "no $delay path $direction [get_full_name [lindex $ports 0]]"
    }
    lindex $ends 0
}

read_db $::env(CTRL_ODB)

switch -- $::env(CTRL_STEP) {
    timing {
        read_liberty $::env(CTRL_LIB)
        set ::clock_tree_built 1
        read_sdc $::env(CTRL_SDC)
        read_spef $::env(CTRL_SPEF)

        # ----------------------------------------------------------------------
        #  Slack
        # ----------------------------------------------------------------------

        # Recovery and removal of the reset are counted with setup and hold.
        set sta_recovery_removal_checks_enabled 1
        report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
        report_check_types -max_slew -max_capacitance -violators
        figure setup_slack_ns [worst_slack -max]
        figure hold_slack_ns  [worst_slack -min]
        check_setup -verbose

        # ----------------------------------------------------------------------
        #  Pin timing
        # ----------------------------------------------------------------------

        # With the input delays at zero, setup slack is the period less the
        # setup needed at the pin, and hold slack is the hold needed at the
        # pin, negated. Both include the SDC's clock uncertainty.
        set pins [dict create sdi {sclk sdi} p {le {p[*]}} ps {le ps}]
        dict for {name spec} $pins {
            lassign $spec clock pattern
            set ports [get_ports $pattern]
            set_input_delay -clock $clock 0.0 $ports
            set period [ns [[sta::find_clock $clock] period]]
            figure ${name}_setup_ns [expr {$period - [ns [[worst_end -from $ports max] slack]]}]
            figure ${name}_hold_ns  [expr {-[ns [[worst_end -from $ports min] slack]]}]
        }

        # Clock to SDO, from the falling edge of SCLK at the pin
        set fall [ns [[sta::find_clock sclk] time fall]]
        set sdo [get_ports sdo]
        figure sdo_delay_max_ns [expr {[ns [[worst_end -to $sdo max] data_arrival_time]] - $fall}]
        figure sdo_delay_min_ns [expr {[ns [[worst_end -to $sdo min] data_arrival_time]] - $fall}]
    }

    layout {
        # ----------------------------------------------------------------------
        #  Antennas, area and cells
        # ----------------------------------------------------------------------

        set block [ord::get_db_block]
        set dbu [$block getDbUnitsPerMicron]
        set die [$block getDieArea]
        set core [$block getCoreArea]
        figure area_um2      [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
        figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

        # Taps, fill and decaps are left out of the cell count.
        set cells 0
        foreach inst [$block getInsts] {
            if {![regexp {__(tapvpwrvgnd|fill|decap)_} [[$inst getMaster] getName]]} {
                incr cells
            }
        }
        figure cell_count $cells
        figure instance_count [llength [$block getInsts]]

        figure antenna_violations [check_antennas -verbose]
    }

    default {
        error "CTRL_STEP is timing or layout"
    }
}
