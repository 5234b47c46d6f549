# ==============================================================================
#  flow.tcl  atten_ctrl through ORFS, and its transistor netlist
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $root build flow]
if {[llength $argv] > 1} {
    puts stderr "usage: flow.tcl \[FOLDER\]   (default build/flow)"
    exit 2
} elseif {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
}

# The folder is emptied first, so it must lie inside build/.
if {![string match [file join $root build]/?* $work]} {
    puts stderr "flow.tcl: $work is not inside [file join $root build]"
    exit 2
}
set variant base
set cores   2
set design  atten_ctrl

set ports {sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn d0 d1 d2 d3 d4 d5 vdd vss}
set power_pins  {VPWR VPB}
set ground_pins {VGND VNB}

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc log_tail {path {lines 40}} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [split [string trimright [read $channel]] \n]
    close $channel
    join [lrange $text end-[expr {$lines - 1}] end] \n
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set kit_ref     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set masters     [file join $kit_ref cdl sky130_fd_sc_hd.cdl]
set cell_models [file join $kit_ref spice sky130_fd_sc_hd.spice]
set results     [file join $work results sky130hd $design $variant]
set final_odb   [file join $results 6_final.odb]
set cdl_file    [file join $work $design.cdl]
set spice_file  [file join $work $design.spice]

# ------------------------------------------------------------------------------
#  Flow
# ------------------------------------------------------------------------------

# Every build starts from an empty folder, because ORFS does not see a change
# of flow/config.mk or the SDC as a reason to run a step again.
file delete -force $work
file mkdir $work

# A parallel make above this script would hand its job server to the flow's
# make, whose steps are not safe to run side by side.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

set flow_log [file join $work flow.log]
set time_file [file join $work flow_time.txt]
set command [list /usr/bin/time -f "%e %U %S" -o $time_file \
    make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=$cores]
puts "flow: [join $command]"
if {[catch {exec {*}$command >& $flow_log}]} {
    puts stderr [log_tail $flow_log]
    fail "the flow failed (log in $flow_log)"
}
if {![file exists $final_odb]} {
    fail "the flow wrote no $final_odb"
}

set channel [open $time_file r]
lassign [string trim [read $channel]] wall user system
close $channel
puts [format "flow: %.1f s wall, %.1f s CPU" $wall [expr {$user + $system}]]

# ------------------------------------------------------------------------------
#  CDL
# ------------------------------------------------------------------------------

set cdl_log [file join $work write_cdl.log]
set ::env(CTRL_ODB)     $final_odb
set ::env(CTRL_MASTERS) $masters
set ::env(CTRL_CDL)     $cdl_file
if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow write_cdl.tcl] >& $cdl_log}]
        || ![file exists $cdl_file]} {
    puts stderr [log_tail $cdl_log]
    fail "write_cdl failed (log in $cdl_log)"
}

# ------------------------------------------------------------------------------
#  SPICE netlist
# ------------------------------------------------------------------------------

# Lines of a SPICE or CDL file with continuations joined and comments dropped
proc logical_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match {\**} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Pins of every cell in the kit's SPICE models, in their order
set cell_pins [dict create]
foreach line [logical_lines $cell_models] {
    if {[string tolower [lindex $line 0]] eq ".subckt"} {
        dict set cell_pins [lindex $line 1] [lrange $line 2 end]
    }
}

# Bus bits become plain names (d[0] to d0 at the ports, shift[5] to
# shift_5 inside), the supplies become vdd and vss, and any other character
# that ngspice might read as syntax becomes an underscore.
proc clean_net {net} {
    set net [string map {\\ {}} $net]
    if {[regexp {^([dp])\[(\d)\]$} $net -> bus bit]} {
        return $bus$bit
    }
    switch -- $net {
        VDD { return vdd }
        VSS { return vss }
    }
    regsub -all {\[(\d+)\]} $net {_\1} net
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

set header ""
set instances {}
foreach line [logical_lines $cdl_file] {
    set keyword [string tolower [lindex $line 0]]
    if {$keyword eq ".subckt"} {
        set header $line
    } elseif {$keyword eq ".ends"} {
        continue
    } elseif {[string match {[Xx]*} $line]} {
        lappend instances $line
    } else {
        fail "unexpected line in $cdl_file: $line"
    }
}
if {[lindex $header 1] ne $design} {
    fail "$cdl_file holds no subcircuit $design"
}

set written [lsort [lmap net [lrange $header 2 end] {clean_net $net}]]
if {$written ne [lsort $ports]} {
    fail "ports of $cdl_file are [lrange $header 2 end], expected the nets of $ports"
}

set names [dict create]
set nets  [dict create]
set body  {}
foreach line $instances {
    set cell [lindex $line end]
    set name [clean_net [string range [lindex $line 0] 1 end]]
    set connected [lmap net [lrange $line 1 end-1] {clean_net $net}]

    if {![dict exists $cell_pins $cell]} {
        fail "instance $name: cell $cell is not in $cell_models"
    }
    set pins [dict get $cell_pins $cell]
    if {[llength $pins] != [llength $connected]} {
        fail "instance $name: $cell has [llength $pins] pins, $cdl_file gives [llength $connected] nets"
    }
    foreach pin $pins net $connected {
        if {$pin in $::power_pins && $net ne "vdd"} {
            fail "instance $name: $pin is on $net, not vdd"
        }
        if {$pin in $::ground_pins && $net ne "vss"} {
            fail "instance $name: $pin is on $net, not vss"
        }
        dict set nets [string tolower $net] $net
    }

    if {[dict exists $names [string tolower $name]]} {
        fail "two instances are named $name once cleaned"
    }
    dict set names [string tolower $name] 1
    lappend body "X$name [join $connected] $cell"
}

# Nets that differ only in case would merge in ngspice.
set distinct [lsort -unique [dict values $nets]]
if {[llength $distinct] != [dict size $nets]} {
    fail "net names of $cdl_file clash once cleaned"
}

set channel [open $spice_file w]
puts $channel "* $design.spice  routed $design as sky130_fd_sc_hd cells"
puts $channel "* Generated by scripts/flow.tcl from $design.cdl (OpenROAD write_cdl on 6_final.odb)."
puts $channel ""
puts $channel ".include $cell_models"
puts $channel ""
puts $channel ".subckt $design [join $ports]"
foreach line $body {
    puts $channel $line
}
puts $channel ".ends $design"
close $channel

puts "flow: [llength $body] instances in $spice_file"
