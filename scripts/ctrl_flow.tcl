# ==============================================================================
#  ctrl_flow.tcl  sign-off figures of the routed atten_ctrl
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set results [file join $root build flow results sky130hd atten_ctrl base]
set reports [file join $root build flow reports sky130hd atten_ctrl base]
set helper  [file join $root scripts ctrl_flow_sta.tcl]
set sdc     [file join $root flow constraint.sdc]

# Same Liberty as the flow's CORNERS (flow/config.mk)
set corners {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
set pin_figures {
    sdi_setup_ns sdi_hold_ns p_setup_ns p_hold_ns ps_setup_ns ps_hold_ns
    sdo_delay_max_ns sdo_delay_min_ns
}

proc fail {message} {
    puts stderr "ctrl_flow.tcl: $message"
    exit 1
}

proc show {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.4f" $name $value]
    }
}

# Runs one step of ctrl_flow_sta.tcl and returns its figures as a dict.
proc run_step {step log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set ::env(CTRL_STEP) $step
    set ::env(CTRL_ODB)  [file join $::results 6_final.odb]
    if {[catch {exec openroad -exit -no_init -threads 1 $::helper >& $log}]} {
        fail "openroad stopped in the $step step (log in $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
        fail "$line (log in $log)"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^figure (\S+) (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

proc need {figures name step} {
    if {![dict exists $figures $name]} {
        fail "the $step step printed no $name"
    }
    dict get $figures $name
}

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set to a folder"
}
set out $::env(SIGNOFF_DIR)
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

set drc_report [file join $reports 5_route_drc.rpt]
set route_log  [file join $root build flow logs sky130hd atten_ctrl base 5_2_route.log]
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] \
        $drc_report $route_log $sdc] {
    if {![file exists $path]} {
        fail "$path is missing (run make flow)"
    }
}

# ------------------------------------------------------------------------------
#  Timing, one corner at a time
# ------------------------------------------------------------------------------

set setup {}
set hold {}
set pins [dict create]
foreach {corner lib} $corners {
    set path [file join $lib_dir $lib]
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set figures [run_step timing [file join $out sta_$corner.log] [list \
        CTRL_LIB $path CTRL_SDC $sdc CTRL_SPEF [file join $results 6_final.spef]]]
    lappend setup [need $figures setup_slack_ns timing]
    lappend hold  [need $figures hold_slack_ns timing]
    show setup_slack_ns_$corner [lindex $setup end]
    show hold_slack_ns_$corner  [lindex $hold end]
    foreach name $pin_figures {
        dict set pins ${name}_$corner [need $figures $name timing]
    }
}
show setup_slack_ns [tcl::mathfunc::min {*}$setup]
show hold_slack_ns  [tcl::mathfunc::min {*}$hold]

# ------------------------------------------------------------------------------
#  Routing checks and size
# ------------------------------------------------------------------------------

# The detailed router writes one "violation type" entry for each violation
# and leaves the report empty when there are none. Its log must give the
# same count after the last iteration, so that a change of format is caught.
set channel [open $drc_report r]
set drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
set channel [open $route_log r]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $counts] == 0} {
    fail "$route_log gives no count of violations"
}
if {[lindex $counts end] != $drc} {
    fail "$drc_report holds $drc violations, $route_log ends with [lindex $counts end]"
}
show drc_violations $drc

set figures [run_step layout [file join $out layout.log] {}]
foreach name {antenna_violations area_um2 core_area_um2 cell_count} {
    show $name [need $figures $name layout]
}

# ------------------------------------------------------------------------------
#  Pin timing for the datasheet
# ------------------------------------------------------------------------------

dict for {name value} $pins {
    show $name $value
}
