# ==============================================================================
#  support.tcl  shared procedures for the measurement tests
# ==============================================================================

package require tcltest

namespace eval support {
    variable cases   [file dirname [file normalize [info script]]]
    variable root    [file normalize [file join $cases .. .. ..]]
    variable scripts [file join $root scripts]
    variable scratch ""
    variable serial  0
}

source [file join $support::cases rawgen.tcl]

# ------------------------------------------------------------------------------
#  Scratch folder
# ------------------------------------------------------------------------------

proc support::scratch {} {
    variable scratch
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file join $base arustep_meas_[pid]_[clock clicks]]
        file mkdir $scratch
    }
    return $scratch
}

# Fresh file name in the scratch folder.
proc support::path {stem} {
    variable serial
    incr serial
    return [file join [support::scratch] [format "%03d_%s" $serial $stem]]
}

proc support::cleanup {} {
    variable scratch
    if {$scratch ne ""} {
        file delete -force $scratch
        set scratch ""
    }
}

# ------------------------------------------------------------------------------
#  Running the scripts
# ------------------------------------------------------------------------------

# Returns a dict of exit code, stdout and stderr.
proc support::run {script args} {
    variable scripts
    set out [support::path stdout.txt]
    set err [support::path stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $scripts $script] {*}$args \
            >$out 2>$err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            error "could not run $script: $message"
        }
    }
    set result [dict create code $code out [support::slurp $out] err [support::slurp $err]]
    file delete $out $err
    return $result
}

proc support::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every output line must read "name = number".
proc support::figures {output} {
    set figures [dict create]
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed output line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of a run that must succeed.
proc support::measure {script args} {
    set result [support::run $script {*}$args]
    if {[dict get $result code] != 0} {
        error "$script failed: [string trim [dict get $result err]]"
    }
    return [support::figures [dict get $result out]]
}

proc support::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name not printed (got [dict keys $figures])"
    }
    return [dict get $figures $name]
}

# A run that must fail prints a message on stderr and no figures.
proc support::refused {script args} {
    set result [support::run $script {*}$args]
    set code [dict get $result code]
    set err [string trim [dict get $result err]]
    if {$code == 0} {
        return "exit 0 with output: [string trim [dict get $result out]]"
    }
    if {$err eq ""} {
        return "exit $code without a message"
    }
    if {[string trim [dict get $result out]] ne ""} {
        return "exit $code but figures printed: [string trim [dict get $result out]]"
    }
    return refused
}

# Error message of a refused run.
proc support::refusal {script args} {
    set result [support::run $script {*}$args]
    if {[dict get $result code] == 0} {
        return "exit 0"
    }
    return [string trim [dict get $result err]]
}

# ------------------------------------------------------------------------------
#  Matching
# ------------------------------------------------------------------------------

# Expected is {value tolerance}.
proc support::within {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance}]
}

tcltest::customMatch within support::within

# ------------------------------------------------------------------------------
#  ngspice runs
# ------------------------------------------------------------------------------

proc support::ngspice {deck raw} {
    set log [support::path ngspice.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "ngspice failed on $deck: $message\n[support::slurp $log]"
    }
    if {![file exists $raw]} {
        error "ngspice wrote no raw file for $deck\n[support::slurp $log]"
    }
    return $raw
}

# Pad states from the template deck, with control lines in setup.
proc support::pad_raw {sweep setup} {
    variable cases
    set raw [support::path pads.raw]
    set deck [support::path pads.cir]
    set text [support::slurp [file join $cases pad_states.cir.in]]
    set text [string map [list @RAW@ $raw @SWEEP@ $sweep @SETUP@ $setup] $text]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return [support::ngspice $deck $raw]
}

# ------------------------------------------------------------------------------
#  Damaged copies
# ------------------------------------------------------------------------------

proc support::damaged {source how} {
    set text [support::slurp $source]
    switch -- $how {
        truncated {
            # cut inside the values of the last plot
            set text [string range $text 0 [expr {[string length $text] * 9 / 10}]]
        }
        garbled {
            set at [string last "e+00" $text]
            if {$at < 0} {
                set at [string last "e-" $text]
            }
            set text [string replace $text $at [expr {$at + 3}] "x+00"]
        }
        count {
            if {![regexp -indices {No\. Points: *(\d+)} $text -> span]} {
                error "no point count in $source"
            }
            lassign $span first last
            set count [string range $text $first $last]
            set text [string replace $text $first $last [expr {$count + 1}]]
        }
        empty {
            set text ""
        }
        default {
            error "unknown damage $how"
        }
    }
    set target [support::path $how.raw]
    set channel [open $target w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $target
}
