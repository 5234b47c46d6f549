# ==============================================================================
#  decks.tcl  ngspice runs of the model bench and records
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
proc decks::compose {deck args} {
    variable root
    set options [dict merge {-header "" -netlist "" -vdd "" -temp 27} $args]
    set path [file join $root $deck]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set base [file dirname $path]

    set out [list [lindex $lines 0]]
    if {[dict get $options -header] ne ""} {
        lappend out ".include [dict get $options -header]" ".include [dict get $options -netlist]"
    }
    foreach line [lrange $lines 1 end] {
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
    return [join $out \n]
}

proc decks::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a deck in the run folder as NAME.sp with its log in NAME.log.
proc decks::run {deck run name args} {
    variable failures
    decks::write [file join $run $name.sp] [decks::compose $deck {*}$args]

    set log [file join $run $name.log]
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.sp >$log 2>@1} message options]
    cd $here
    if {$status} {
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
