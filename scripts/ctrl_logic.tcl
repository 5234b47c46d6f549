# ==============================================================================
#  ctrl_logic.tcl  logic bench of atten_ctrl, Icarus and Verilator
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]

namespace eval bench {
    variable rtl       rtl/atten_ctrl.sv
    variable testbench tb/atten_ctrl_tb.sv
    variable top       atten_ctrl_tb
    variable tools     {iverilog vvp verilator}

    # Lines of a log shown with an error
    variable tail_lines 20
}

# ------------------------------------------------------------------------------
#  Tool runs
# ------------------------------------------------------------------------------

proc bench::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::tail {path} {
    variable tail_lines
    set lines [split [string trimright [bench::slurp $path]] \n]
    return [join [lrange $lines end-[expr {$tail_lines - 1}] end] \n]
}

# Runs a command in the run folder with its output in a log there.
proc bench::execute {run log command} {
    set log [file join $run $log]
    set home [pwd]
    cd $run
    set status [catch {exec {*}$command >& $log} message options]
    cd $home
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "[file tail [lindex $command 0]] exited with status [lindex $code 2]\
                ([file tail $log]):\n[bench::tail $log]"
        }
        error "[file tail [lindex $command 0]] could not run: $message"
    }
    return $log
}

proc bench::count {path pattern} {
    return [llength [regexp -all -inline -line $pattern [bench::slurp $path]]]
}

proc bench::whole {figures name} {
    set value [dict get $figures $name]
    if {$value != floor($value) || $value < 0} {
        error "$name is not a count: $value"
    }
    return [expr {int($value)}]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc bench::main {arguments} {
    variable rtl
    variable testbench
    variable top
    variable tools
    if {[llength $arguments] != 0} {
        error "usage: ctrl_logic.tcl (under signoff, from the project root, with no arguments)"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set (the bench runs under signoff)"
    }
    set run [file normalize $::env(SIGNOFF_DIR)]
    if {![file isdirectory $run]} {
        error "SIGNOFF_DIR is not a folder: $run"
    }

    # Tools and sources
    set paths [dict create]
    foreach tool $tools {
        set path [auto_execok $tool]
        if {$path eq ""} {
            error "$tool not found on PATH"
        }
        dict set paths $tool $path
    }
    foreach source [list $rtl $testbench] {
        if {![file isfile $source]} {
            error "$source not found (run from the project root)"
        }
    }
    set rtl_path [file normalize $rtl]
    set testbench_path [file normalize $testbench]

    # Testbench
    set image [file join $run $top.vvp]
    bench::execute $run compile.log [list {*}[dict get $paths iverilog] -g2012 -s $top \
        -o $image $testbench_path $rtl_path]
    set log [bench::execute $run $top.log [list {*}[dict get $paths vvp] -n $image]]
    set figures [metrics::read_figures $log {failures checks}]
    set failures [bench::whole $figures failures]
    set checks [bench::whole $figures checks]
    if {$failures > 0} {
        set mismatches [regexp -all -inline -line {^mismatch.*$} [bench::slurp $log]]
        puts stderr "ctrl_logic.tcl: $failures failures, the first in $log:"
        puts stderr [join [lrange $mismatches 0 4] \n]
    }

    # Lint warnings are made non-fatal so that they are counted, while an
    # error still stops the bench.
    set lint_log [bench::execute $run lint.log [list {*}[dict get $paths verilator] \
        --lint-only -Wall -Wno-fatal $rtl_path]]
    set warnings [bench::count $lint_log {^%Warning}]

    return [list "failures = $failures" "checks = $checks" "lint_warnings = $warnings"]
}

if {[info script] eq $::argv0} {
    metrics::run ctrl_logic.tcl bench::main $argv
}
