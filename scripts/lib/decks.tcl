# ==============================================================================
#  decks.tcl  ngspice runs of the command benches and records
# ==============================================================================
#
# A deck of the project runs in a run folder as NAME.sp, with its relative
# includes made absolute where the file lies beside the deck (any other is
# a file of the run folder, such as the fitted model_params.spice).

namespace eval decks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable modules {atten_series atten_shunt atten_lind}

    # Lines of an ngspice log that void a run
    variable failures {(?i)(^|\n)\s*error\y|simulation interrupted|no simulations run|timestep too small|singular matrix|unknown model type|unable to find definition|could not find}
}

# ------------------------------------------------------------------------------
#  Run folder
# ------------------------------------------------------------------------------

# The settings that signoff gives a command bench, as a dict.
proc decks::environment {} {
    set names {dir SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST \
        corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP}
    set settings [dict create]
    foreach {key name} $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set (the bench runs under signoff)"
        }
        dict set settings $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file isfile [dict get $settings $key]]} {
            error "[dict get $names $key] names no file: [dict get $settings $key]"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $settings $key]]} {
            error "[dict get $names $key] is not a number"
        }
    }
    return $settings
}

# ngspice start-up of a run folder: the settings of signoff's own runs.
proc decks::spiceinit {run {extra {}}} {
    set lines [concat {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set numdgt=10" "set ngbehavior=hsa"} $extra]
    set channel [open [file join $run .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

proc decks::osdi {module} {
    variable root
    return [file join $root build model $module.osdi]
}

# Each compiled module exists and is newer than its source (make model).
proc decks::check_modules {} {
    variable root
    variable modules
    foreach module $modules {
        set source [file join $root model $module.va]
        set compiled [decks::osdi $module]
        if {![file isfile $compiled]} {
            error "$compiled is not built (make model)"
        }
        if {[file mtime $compiled] < [file mtime $source]} {
            error "$compiled is older than its source (make model)"
        }
    }
}

# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

# Text of a run deck. options: -header FILE -netlist FILE, for the
# transistor view, whose vdd then holds; or -vdd V -temp T for the model.
# -params {NAME VALUE ...} and -options TEXT go in last, ahead of .end, so
# that they override the deck's own. -drop {NAME ...} leaves out the
# elements of these names, each of which the deck must hold.
proc decks::compose {deck args} {
    variable root
    set options [dict merge {-header "" -netlist "" -vdd "" -temp 27 -params {} -options "" \
        -drop {}} $args]
    set path [file join $root $deck]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set base [file dirname $path]

    set out [list [lindex $lines 0]]
    if {[dict get $options -header] ne ""} {
        lappend out ".include [dict get $options -header]" ".include [dict get $options -netlist]"
    }
    set drop [lmap name [dict get $options -drop] {string tolower $name}]
    set dropped {}
    set dropping 0
    foreach line [lrange $lines 1 end] {
        if {$dropping && [string index $line 0] eq "+"} {
            continue
        }
        set element [string tolower [lindex [split [string trim $line]] 0]]
        set dropping [expr {$element ne "" && $element in $drop}]
        if {$dropping} {
            lappend dropped $element
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file]
                && [file pathtype $file] eq "relative"
                && [file isfile [file join $base $file]]} {
            set line ".include [file normalize [file join $base $file]]"
        } elseif {[regexp -nocase {^\s*pre_osdi\s+(\S+)\s*$} $line -> file]
                && [file pathtype $file] eq "relative"} {
            set line "pre_osdi [file join $root $file]"
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            if {[dict get $options -header] ne ""} {
                continue
            }
            if {[dict get $options -vdd] ne ""} {
                set line ".param vdd=[dict get $options -vdd]\n.temp [dict get $options -temp]"
            }
        }
        lappend out $line
    }

    foreach name $drop {
        if {$name ni $dropped} {
            error "$deck holds no element $name to leave out"
        }
    }

    # overrides
    set overrides {}
    dict for {name value} [dict get $options -params] {
        lappend overrides ".param $name=$value"
    }
    if {[dict get $options -options] ne ""} {
        lappend overrides ".options [dict get $options -options]"
    }
    if {[llength $overrides] > 0} {
        set end [lsearch -regexp -nocase $out {^\.end\s*$}]
        if {$end < 0} {
            set end end
        }
        set out [linsert $out $end {*}$overrides]
    }
    return [join $out \n]
}

proc decks::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a deck in the run folder as NAME.sp with its log in NAME.log.
proc decks::run {deck run name args} {
    decks::finish [decks::start $deck $run $name {*}$args]
}

# ------------------------------------------------------------------------------
#  Decks side by side
# ------------------------------------------------------------------------------

# Starts a deck as decks::run does, without waiting for it. The handle
# goes to decks::finish.
proc decks::start {deck run name args} {
    decks::write [file join $run $name.sp] [decks::compose $deck {*}$args]

    set log [file join $run $name.log]
    set here [pwd]
    cd $run
    # The pipe is opened for writing, which leaves ngspice's output free for
    # its log. ngspice -b reads nothing from it.
    set status [catch {open |[list ngspice -b $name.sp >& $log] w} channel]
    cd $here
    if {$status} {
        error "ngspice did not run on $deck: $channel"
    }
    return [list $channel $deck $log]
}

# Waits for a deck from decks::start and checks its exit and its log.
proc decks::finish {handle} {
    variable failures
    lassign $handle channel deck log
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck (see $log)"
        }
        error "ngspice did not run on $deck: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp $failures $text found]} {
        error "ngspice reported '[string trim $found]' on $deck (see $log)"
    }
}

# Ends a deck from decks::start that is no longer wanted.
proc decks::stop {handle} {
    lassign $handle channel
    catch {exec kill -KILL {*}[pid $channel]}
    catch {close $channel}
}
