# ==============================================================================
#  section_terms.tcl  section step and phase deviations split into terms
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]

namespace eval terms {
    variable cases {tt ss_cold ss_hot ff_hot ff_cold ss_hot_plow ff_cold_phigh
        ff_hot_lowv ss_cold_plow ff_hot_phigh ff_cold_lowv ss_hot_highv_plow}
    variable bands {1ghz 2ghz 3ghz}
    variable band_figures {step_db phase_deg il_ref_db phase_ref_deg
        s11_ref_db s11_att_db s22_ref_db s22_att_db
        dstep_dr_db_ohm dphase_dr_deg_ohm dstep_dc_db_ff dphase_dc_deg_ff}
    variable device_figures {ron_ms1_ohm rsw_ms2_ohm coff_ms1_ff r2_unit_ohm cc_unit_ff}

    # Added by the balance switches and port capacitors of atten_8t
    variable tracking_band_figures {dstep_drs_db_ohm dstep_dcp_db_ff dphase_dcp_deg_ff}
    variable tracking_device_figures {ron_ms3_ohm ron_ms3_step_ohm r1_unit_ohm cport_mos_ff}
    variable wiring_figures {wire_ohm wire_ff arm_ohm port_ff overhead_loss_db overhead_phase_deg}

    variable usage "section_terms.tcl BENCH_DIR \[--section switched|tracking\]\
        \[--wire-ohm OHM\] \[--wire-ff FF\] \[--wiring FILE\] \[--csv FILE\]"
}

# ------------------------------------------------------------------------------
#  Run logs
# ------------------------------------------------------------------------------

proc terms::wanted {tracking} {
    variable bands
    variable band_figures
    variable device_figures
    variable tracking_band_figures
    variable tracking_device_figures
    set names $device_figures
    set per_band $band_figures
    if {$tracking} {
        lappend names {*}$tracking_device_figures
        lappend per_band {*}$tracking_band_figures
    }
    foreach band $bands {
        foreach figure $per_band {
            lappend names ${figure}_$band
        }
    }
    return $names
}

# Figures of one run log, each printed exactly once as "name = number".
proc terms::read_log {path tracking} {
    return [metrics::read_figures $path [terms::wanted $tracking]]
}

# Wiring constants and drawn overhead of atten_8t, as make section-wiring
# CELL=8t writes them.
proc terms::read_wiring {path} {
    variable wiring_figures
    set wiring [metrics::read_figures $path $wiring_figures]
    foreach name {wire_ohm wire_ff arm_ohm port_ff} {
        if {[dict get $wiring $name] < 0.0} {
            error "$path: $name must not be negative"
        }
    }
    return $wiring
}

# ------------------------------------------------------------------------------
#  Split
# ------------------------------------------------------------------------------

# Deviations of the non-scaling parts at a case, against their tt values
# scaled as the pad's passives scale there.
proc terms::deviations {case_figures tt_figures wiring tracking} {
    set wire_ohm [dict get $wiring wire_ohm]
    set wire_ff [dict get $wiring wire_ff]
    foreach name {rsw_ms2_ohm coff_ms1_ff r2_unit_ohm cc_unit_ff} {
        set $name [dict get $case_figures $name]
        set ${name}_tt [dict get $tt_figures $name]
        if {!([set ${name}_tt] > 0.0) || !([set $name] > 0.0)} {
            error "$name is not positive"
        }
    }
    set resistor_scale [expr {$r2_unit_ohm / $r2_unit_ohm_tt}]
    set capacitor_scale [expr {$cc_unit_ff / $cc_unit_ff_tt}]
    set shunt_ohm [expr {$rsw_ms2_ohm + $wire_ohm
        - ($rsw_ms2_ohm_tt + $wire_ohm) * $resistor_scale}]
    set bridge_ff [expr {$coff_ms1_ff + $wire_ff
        - ($coff_ms1_ff_tt + $wire_ff) * $capacitor_scale}]
    set result [dict create resistor_scale $resistor_scale capacitor_scale $capacitor_scale \
        shunt_ohm $shunt_ohm bridge_ff $bridge_ff]
    if {!$tracking} {
        return $result
    }

    # Each series arm holds one MS3 against its R1 units, and each port
    # capacitor is set against CC, which trims the phase it carries.
    foreach name {ron_ms3_ohm r1_unit_ohm cport_mos_ff} {
        set $name [dict get $case_figures $name]
        set ${name}_tt [dict get $tt_figures $name]
        if {!([set ${name}_tt] > 0.0) || !([set $name] > 0.0)} {
            error "$name is not positive"
        }
    }
    foreach figures [list $case_figures $tt_figures] {
        if {!([dict get $figures ron_ms3_step_ohm] > [dict get $figures ron_ms3_ohm])} {
            error "ron_ms3_step_ohm is not above ron_ms3_ohm, so the gate step did not reach MS3"
        }
    }
    set arm_ohm [dict get $wiring arm_ohm]
    set port_wire_ff [dict get $wiring port_ff]
    set arm_scale [expr {$r1_unit_ohm / $r1_unit_ohm_tt}]
    dict set result arm_scale $arm_scale
    dict set result series_ohm [expr {$ron_ms3_ohm + $arm_ohm
        - ($ron_ms3_ohm_tt + $arm_ohm) * $arm_scale}]
    dict set result port_ff [expr {$cport_mos_ff + $port_wire_ff
        - ($cport_mos_ff_tt + $port_wire_ff) * $capacitor_scale}]
    return $result
}

proc terms::at {figures band name} {
    return [dict get $figures ${name}_$band]
}

# Shares of the step and phase deviations from tt at one band. The shunt
# and bridge sensitivities are those of the attenuating state alone,
# because dR and dC act only there, and the reference state's change is a
# share of its own.
proc terms::shares {case tt band deviations tracking} {
    set shunt_ohm [dict get $deviations shunt_ohm]
    set bridge_ff [dict get $deviations bridge_ff]

    set step [terms::at $case $band step_db]
    set step_deviation [expr {$step - [terms::at $tt $band step_db]}]
    set step_reference [expr {[terms::at $tt $band il_ref_db] - [terms::at $case $band il_ref_db]}]
    set step_shunt [expr {[terms::at $case $band dstep_dr_db_ohm] * $shunt_ohm}]
    set step_bridge [expr {[terms::at $case $band dstep_dc_db_ff] * $bridge_ff}]

    set phase [terms::at $case $band phase_deg]
    set phase_deviation [metrics::wrap180 [expr {$phase - [terms::at $tt $band phase_deg]}]]
    set phase_reference [metrics::wrap180 [expr {[terms::at $tt $band phase_ref_deg]
        - [terms::at $case $band phase_ref_deg]}]]
    set phase_shunt [expr {[terms::at $case $band dphase_dr_deg_ohm] * $shunt_ohm}]
    set phase_bridge [expr {[terms::at $case $band dphase_dc_deg_ff] * $bridge_ff}]

    # The series arms have a step share alone, and their phase stays in
    # the rest (see benches/terms_8t.sp).
    if {$tracking} {
        set series_ohm [dict get $deviations series_ohm]
        set port_ff [dict get $deviations port_ff]
        set step_series [expr {[terms::at $case $band dstep_drs_db_ohm] * $series_ohm}]
        set step_port [expr {[terms::at $case $band dstep_dcp_db_ff] * $port_ff}]
        set phase_port [expr {[terms::at $case $band dphase_dcp_deg_ff] * $port_ff}]
        return [dict create \
            step $step step_deviation $step_deviation step_reference $step_reference \
            step_shunt $step_shunt step_series $step_series step_bridge $step_bridge \
            step_port $step_port \
            step_rest [expr {$step_deviation - $step_reference - $step_shunt - $step_series
                - $step_bridge - $step_port}] \
            phase $phase phase_deviation $phase_deviation phase_reference $phase_reference \
            phase_shunt $phase_shunt phase_bridge $phase_bridge phase_port $phase_port \
            phase_rest [expr {$phase_deviation - $phase_reference - $phase_shunt
                - $phase_bridge - $phase_port}]]
    }

    return [dict create \
        step $step step_deviation $step_deviation step_reference $step_reference \
        step_shunt $step_shunt step_bridge $step_bridge \
        step_rest [expr {$step_deviation - $step_reference - $step_shunt - $step_bridge}] \
        phase $phase phase_deviation $phase_deviation phase_reference $phase_reference \
        phase_shunt $phase_shunt phase_bridge $phase_bridge \
        phase_rest [expr {$phase_deviation - $phase_reference - $phase_shunt - $phase_bridge}]]
}

# Worst (largest) |S11| and |S22| of both states over the bands.
proc terms::match {figures} {
    variable bands
    set result [dict create]
    foreach port {s11 s22} {
        set values {}
        set labels {}
        foreach band $bands {
            foreach state {ref att} {
                lappend values [dict get $figures ${port}_${state}_db_$band]
                lappend labels "$state $band"
            }
        }
        set worst [metrics::max_index $values]
        dict set result ${port}_db [lindex $values $worst]
        dict set result ${port}_where [lindex $labels $worst]
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

# Signed value with digits decimals, never "-0.000".
proc terms::signed {value digits} {
    set scale [expr {10.0 ** $digits}]
    return [format "%+.${digits}f" [expr {round($value * $scale) / $scale + 0.0}]]
}

proc terms::main {arguments} {
    variable cases
    variable bands
    variable usage

    set options [metrics::parse_command_line $arguments \
        {--section text switched --wire-ohm number - --wire-ff number - --wiring text -
            --csv text -} $usage]
    set section [dict get $options --section]
    if {$section ni {switched tracking}} {
        error "--section is switched or tracking, not '$section'"
    }
    set tracking [expr {$section eq "tracking"}]
    set folder [dict get $options file]

    # wiring, on the command line or from the wiring record
    set wiring [dict create wire_ohm 0.0 wire_ff 0.0 arm_ohm 0.0 port_ff 0.0]
    if {[dict exists $options --wiring]} {
        if {!$tracking} {
            error "--wiring is read for a tracking section only"
        }
        foreach option {--wire-ohm --wire-ff} {
            if {[dict exists $options $option]} {
                error "$option and --wiring both give the wiring"
            }
        }
        set wiring [terms::read_wiring [dict get $options --wiring]]
    }
    foreach {option name} {--wire-ohm wire_ohm --wire-ff wire_ff} {
        if {[dict exists $options $option]} {
            if {[dict get $options $option] < 0.0} {
                error "$option must not be negative"
            }
            dict set wiring $name [dict get $options $option]
        }
    }
    set wire_ohm [dict get $wiring wire_ohm]
    set wire_ff [dict get $wiring wire_ff]

    # every case
    foreach case $cases {
        set figures($case) [terms::read_log [file join $folder $case run.log] $tracking]
    }
    foreach case $cases {
        set deviations($case) [terms::deviations $figures($case) $figures(tt) $wiring $tracking]
        foreach band $bands {
            set shares($case,$band) [terms::shares $figures($case) $figures(tt) $band \
                $deviations($case) $tracking]
        }
        set match($case) [terms::match $figures($case)]
    }

    # devices
    set rows {}
    foreach case $cases {
        set row [list $case]
        foreach {name form} {ron_ms1_ohm %.3f rsw_ms2_ohm %.3f} {
            lappend row [format $form [dict get $figures($case) $name]]
        }
        lappend row [format %.4f [dict get $deviations($case) resistor_scale]]
        lappend row [terms::signed [dict get $deviations($case) shunt_ohm] 3]
        if {$tracking} {
            lappend row [format %.3f [dict get $figures($case) ron_ms3_ohm]]
            lappend row [format %.4f [dict get $deviations($case) arm_scale]]
            lappend row [terms::signed [dict get $deviations($case) series_ohm] 3]
        }
        lappend row [format %.1f [dict get $figures($case) coff_ms1_ff]]
        lappend row [format %.4f [dict get $deviations($case) capacitor_scale]]
        lappend row [terms::signed [dict get $deviations($case) bridge_ff] 1]
        if {$tracking} {
            lappend row [format %.1f [dict get $figures($case) cport_mos_ff]]
            lappend row [terms::signed [dict get $deviations($case) port_ff] 1]
        }
        lappend rows $row
    }
    if {$tracking} {
        set text [list "Devices (wiring [format %.2f $wire_ohm] ohm in the shunt arm,\
            [format %.2f [dict get $wiring arm_ohm]] ohm in each series arm,\
            [format %.1f $wire_ff] fF across MS1, [format %.1f [dict get $wiring port_ff]] fF at each port)" ""]
        lappend text "The series arms take a share of the step alone, and their phase stays in the rest." ""
        if {[dict exists $wiring overhead_loss_db]} {
            lappend text [format "Drawn overhead at tt, extracted less schematic:\
                %s dB of reference loss at 2 GHz, %s deg of added phase at 3 GHz" \
                [terms::signed [dict get $wiring overhead_loss_db] 3] \
                [terms::signed [dict get $wiring overhead_phase_deg] 2]] ""
        }
        lappend text [metrics::pipe_table {Case "MS1 on (ohm)" "MS2 stack (ohm)" kR "dR (ohm)" \
            "MS3 on (ohm)" kR1 "dRs (ohm)" "MS1 off (fF)" kC "dC (fF)" "Port (fF)" "dCp (fF)"} $rows] ""
    } else {
        set text [list "Devices (wiring [format %.2f $wire_ohm] ohm in the shunt arm,\
            [format %.1f $wire_ff] fF across MS1)" ""]
        lappend text [metrics::pipe_table {Case "MS1 on (ohm)" "MS2 stack (ohm)" kR "dR (ohm)" \
            "MS1 off (fF)" kC "dC (fF)"} $rows] ""
    }

    # shares at each band
    set step_parts {deviation reference shunt bridge rest}
    set phase_parts $step_parts
    if {$tracking} {
        set step_parts {deviation reference shunt series bridge port rest}
        set phase_parts {deviation reference shunt bridge port rest}
    }
    foreach band $bands {
        set rows {}
        foreach case $cases {
            set share $shares($case,$band)
            set row [list $case [format %.3f [dict get $share step]]]
            foreach part $step_parts {
                lappend row [terms::signed [dict get $share step_$part] 3]
            }
            lappend row [terms::signed [dict get $share phase] 2]
            foreach part $phase_parts {
                lappend row [terms::signed [dict get $share phase_$part] 2]
            }
            lappend rows $row
        }
        set headings [list Case Step]
        foreach part $step_parts {
            lappend headings [string totitle $part]
        }
        lappend headings Phase
        foreach part $phase_parts {
            lappend headings [string totitle $part]
        }
        lappend text "Step (dB) and added phase (deg) at [string map {ghz { GHz}} $band]" ""
        lappend text [metrics::pipe_table $headings $rows] ""
    }

    # match
    set rows {}
    foreach case $cases {
        set row [list $case]
        foreach port {s11 s22} {
            lappend row [format %.2f [dict get $match($case) ${port}_db]] \
                [dict get $match($case) ${port}_where]
        }
        lappend rows $row
    }
    lappend text "Worst match over both states and the three bands" ""
    lappend text [metrics::pipe_table {Case "S11 (dB)" At "S22 (dB)" At} $rows] ""

    # largest deviations
    foreach {quantity unit form} {step dB %+.3f phase deg %+.2f} {
        set values {}
        set labels {}
        foreach case $cases {
            foreach band $bands {
                lappend values [expr {abs([dict get $shares($case,$band) ${quantity}_deviation])}]
                lappend labels [list $case $band]
            }
        }
        set worst [metrics::max_index $values]
        lassign [lindex $labels $worst] case band
        lappend text [format "Largest %s deviation: $form %s at %s, %s" $quantity \
            [dict get $shares($case,$band) ${quantity}_deviation] $unit $case \
            [string map {ghz { GHz}} $band]]
    }

    if {[dict exists $options --csv]} {
        set lines [list case,band,name,value]
        foreach case $cases {
            dict for {name value} $deviations($case) {
                lappend lines "$case,,$name,$value"
            }
            foreach band $bands {
                dict for {name value} $shares($case,$band) {
                    lappend lines "$case,$band,$name,$value"
                }
            }
            foreach port {s11 s22} {
                lappend lines "$case,,${port}_db,[dict get $match($case) ${port}_db]"
            }
        }
        set channel [open [dict get $options --csv] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $text
}

metrics::run section_terms.tcl terms::main $argv
