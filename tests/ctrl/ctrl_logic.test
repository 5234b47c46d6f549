# ==============================================================================
#  ctrl_logic.test  logic bench of atten_ctrl on good and broken inputs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

namespace eval ctrl {
    variable root    [file normalize [file join [file dirname [info script]] .. ..]]
    variable cases   [file join $root tests cases ctrl]
    variable script  [file join $root scripts ctrl_logic.tcl]
    variable patch   [file join $root tests faults atten_ctrl_le_direct.patch]
    variable scratch ""
    variable serial  0
}

# ------------------------------------------------------------------------------
#  Scratch folders
# ------------------------------------------------------------------------------

proc ctrl::folder {stem} {
    variable scratch
    variable serial
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file join [file normalize $base] arustep_ctrl_[pid]_[clock clicks]]
    }
    incr serial
    set path [file join $scratch [format "%02d_%s" $serial $stem]]
    file mkdir $path
    return $path
}

proc ctrl::cleanup {} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
        set scratch ""
    }
}

proc ctrl::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ctrl::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A project tree of its own, with rtl/ and tb/ copied from the project
# unless left out.
proc ctrl::project {stem {parts {rtl tb}}} {
    variable root
    set tree [ctrl::folder $stem]
    foreach part $parts {
        file copy [file join $root $part] [file join $tree $part]
    }
    return $tree
}

# The copy's RTL with one edit, which must take.
proc ctrl::edit_rtl {tree pattern replacement} {
    set path [file join $tree rtl atten_ctrl.sv]
    set text [ctrl::slurp $path]
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern '$pattern' not found in the RTL"
    }
    ctrl::spill $path $text
}

# ------------------------------------------------------------------------------
#  Running the bench
# ------------------------------------------------------------------------------

# Runs the bench from tree as its root, and returns a dict of exit code,
# stdout and stderr. The options are -path (PATH for the run) and
# -no_run_folder (SIGNOFF_DIR unset).
proc ctrl::run {tree args} {
    variable script
    set run [ctrl::folder run]
    set out [file join $run stdout.txt]
    set err [file join $run stderr.txt]
    set saved [dict create]
    foreach name {SIGNOFF_DIR PATH} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_DIR) $run
    foreach option $args {
        switch -- [lindex $option 0] {
            -path          {set ::env(PATH) [lindex $option 1]}
            -no_run_folder {unset ::env(SIGNOFF_DIR)}
            default        {error "unknown option [lindex $option 0]"}
        }
    }
    set home [pwd]
    cd $tree
    set code 0
    set status [catch {exec [info nameofexecutable] $script >$out 2>$err} message options]
    cd $home

    # Restored one by one, because unsetting the env array as a whole cuts it
    # off from the environment of later runs.
    foreach name {SIGNOFF_DIR PATH} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } elseif {[info exists ::env($name)]} {
            unset ::env($name)
        }
    }
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "could not run ctrl_logic.tcl: $message"
        }
        set code [lindex $errorcode 2]
    }
    return [dict create code $code out [ctrl::slurp $out] err [ctrl::slurp $err]]
}

# Figures of a run that must succeed, from lines "name = number" only.
proc ctrl::figures {tree args} {
    set result [ctrl::run $tree {*}$args]
    if {[dict get $result code] != 0} {
        error "ctrl_logic.tcl failed: [string trim [dict get $result err]]"
    }
    set figures [dict create]
    foreach line [split [string trimright [dict get $result out] \n] \n] {
        if {![regexp {^([a-z_]+) = (\d+)$} $line -> name value]} {
            error "unparsed output line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A run that must fail exits non-zero, prints no figures and says why.
proc ctrl::refusal {tree args} {
    set result [ctrl::run $tree {*}$args]
    set out [string trim [dict get $result out]]
    set err [string trim [dict get $result err]]
    if {[dict get $result code] == 0} {
        return "exit 0 with output: $out"
    }
    if {$out ne ""} {
        return "figures printed: $out"
    }
    return $err
}

# PATH holding only the named tools.
proc ctrl::tools_only {names} {
    set bin [ctrl::folder bin]
    foreach name $names {
        set path [auto_execok $name]
        if {$path eq ""} {
            error "$name not found on PATH"
        }
        file link -symbolic [file join $bin $name] [file normalize [lindex $path 0]]
    }
    return $bin
}

# ------------------------------------------------------------------------------
#  Working bench
# ------------------------------------------------------------------------------

test ctrl-logic-rtl {the RTL passes every check with a clean lint} -body {
    set figures [ctrl::figures [ctrl::project rtl]]
    list [dict get $figures failures] [expr {[dict get $figures checks] > 0}] \
        [dict get $figures lint_warnings] [lsort [dict keys $figures]]
} -result {0 1 0 {checks failures lint_warnings}}

test ctrl-logic-project-root {run from the project itself} -body {
    dict get [ctrl::figures $ctrl::root] failures
} -result 0

test ctrl-logic-lint-counted {an unused net adds one lint warning} -body {
    set tree [ctrl::project lint]
    ctrl::edit_rtl $tree {^(\s*logic \[5:0\] next_word;)$} "\\1\n    logic       spare_net;"
    set figures [ctrl::figures $tree]
    list [dict get $figures failures] [dict get $figures lint_warnings]
} -result {0 1}

# ------------------------------------------------------------------------------
#  Planted fault
# ------------------------------------------------------------------------------

test ctrl-logic-le-direct {B applied at the rising edge of LE is caught} -body {
    set tree [ctrl::project le_direct]
    exec patch -p1 -s -d $tree -i $ctrl::patch
    set figures [ctrl::figures $tree]
    list [expr {[dict get $figures failures] > 0}] [dict get $figures lint_warnings]
} -result {1 0}

# ------------------------------------------------------------------------------
#  Runs that must fail
# ------------------------------------------------------------------------------

test ctrl-logic-no-testbench {tb/ missing} -body {
    ctrl::refusal [ctrl::project no_testbench rtl]
} -match glob -result {*tb/atten_ctrl_tb.sv not found*}

test ctrl-logic-no-rtl {rtl/ missing} -body {
    ctrl::refusal [ctrl::project no_rtl tb]
} -match glob -result {*rtl/atten_ctrl.sv not found*}

test ctrl-logic-compile-error {RTL that Icarus cannot compile} -body {
    set tree [ctrl::project compile_error]
    ctrl::edit_rtl $tree {^endmodule$} ""
    ctrl::refusal $tree
} -match glob -result {*iverilog exited with status*}

test ctrl-logic-no-failures-line {testbench that prints no failure count} -body {
    set tree [ctrl::project silent]
    file copy -force [file join $ctrl::cases silent_tb.sv] [file join $tree tb atten_ctrl_tb.sv]
    ctrl::refusal $tree
} -match glob -result {*figures missing: failures*}

test ctrl-logic-no-verilator {Verilator not on PATH} -body {
    ctrl::refusal [ctrl::project no_verilator] [list -path [ctrl::tools_only {iverilog vvp}]]
} -match glob -result {*verilator not found*}

test ctrl-logic-no-run-folder {SIGNOFF_DIR not set} -body {
    ctrl::refusal [ctrl::project no_run_folder] -no_run_folder
} -match glob -result {*SIGNOFF_DIR is not set*}

ctrl::cleanup
cleanupTests
