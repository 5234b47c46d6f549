# ==============================================================================
#  knobs.tcl  centring knobs and their netlist edits
# ==============================================================================

namespace eval knobs {
    variable keys     {file subckt instances model terminals count parameters step range maps}
    variable required {file subckt instances count parameters step range maps}

    # SPICE scale suffixes, longest first
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# ------------------------------------------------------------------------------
#  Knob file
# ------------------------------------------------------------------------------

# The file is a list of "knob NAME {KEY VALUE ...}" entries, read as data and
# never evaluated. Lines starting with # are comments. Returns an ordered dict
# of knob name and settings.
proc knobs::read_file {path} {
    variable keys
    variable required
    if {![file isfile $path]} {
        error "knob file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set kept {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            lappend kept $line
        }
    }
    set text [join $kept \n]
    if {[catch {llength $text} count]} {
        error "$path: not a list of knob entries ($count)"
    }
    if {$count == 0 || $count % 3 != 0} {
        error "$path: expected entries of the form 'knob NAME {SETTINGS}'"
    }

    set knobs [dict create]
    foreach {word name settings} $text {
        if {$word ne "knob"} {
            error "$path: 'knob' expected, found '$word'"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$path: bad knob name '$name'"
        }
        if {[dict exists $knobs $name]} {
            error "$path: knob $name defined twice"
        }
        if {[catch {dict size $settings} size] || [llength $settings] % 2 != 0} {
            error "$path: knob $name: settings are not KEY VALUE pairs"
        }
        if {2 * $size != [llength $settings]} {
            error "$path: knob $name: a key is given twice"
        }
        dict for {key value} $settings {
            if {$key ni $keys} {
                error "$path: knob $name: unknown key '$key'"
            }
        }
        foreach key $required {
            if {![dict exists $settings $key]} {
                error "$path: knob $name: key '$key' missing"
            }
        }
        set settings [dict merge {model * terminals {}} $settings]
        dict set knobs $name [knobs::Check $name $settings]
    }
    return $knobs
}

proc knobs::Check {name settings} {
    set count [dict get $settings count]
    if {![string is digit -strict $count] || $count < 1} {
        error "knob $name: count must be a positive whole number, got '$count'"
    }
    dict set settings count [scan $count %d]

    set step [dict get $settings step]
    if {![string is double -strict $step] || !($step > 0.0)} {
        error "knob $name: step must be a positive number, got '$step'"
    }
    set range [dict get $settings range]
    if {[llength $range] != 2} {
        error "knob $name: range must be {LOW HIGH}"
    }
    lassign $range low high
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low < $high)} {
        error "knob $name: range must be two increasing numbers, got '$range'"
    }
    if {[llength [dict get $settings parameters]] < 1} {
        error "knob $name: no parameters named"
    }
    if {[llength [dict get $settings instances]] < 1} {
        error "knob $name: no instance patterns"
    }
    if {[file pathtype [dict get $settings file]] ne "relative"
            || [string match *..* [dict get $settings file]]} {
        error "knob $name: file must lie in the run folder, got '[dict get $settings file]'"
    }
    return $settings
}

# ------------------------------------------------------------------------------
#  SPICE numbers
# ------------------------------------------------------------------------------

proc knobs::number {text} {
    variable scales
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} \
            $text -> mantissa suffix]} {
        error "not a plain number: '$text'"
    }
    set value [expr {double($mantissa)}]
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return $value
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    error "unknown scale suffix in '$text'"
}

proc knobs::format_number {value} {
    return [format %.6g $value]
}

# ------------------------------------------------------------------------------
#  Netlist lines
# ------------------------------------------------------------------------------

# Instance statements of a netlist text, with their "+" continuations, as a
# list of dicts: subckt, name, nets, model and first and last line index.
proc knobs::statements {lines} {
    set statements {}
    set subckt ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set first $index
        while {$index + 1 < $count && [string match "+*" [lindex $lines $index+1]]} {
            incr index
            append line " " [string range [lindex $lines $index] 1 end]
        }
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {[*;]*} $trimmed]} {
            continue
        }
        set lower [string tolower $trimmed]
        if {[regexp {^\.subckt\s+(\S+)} $lower -> name]} {
            set subckt $name
            continue
        }
        if {[regexp {^\.ends\y} $lower]} {
            set subckt ""
            continue
        }
        if {![string is alpha [string index $trimmed 0]]} {
            continue
        }

        # positional fields end at the first parameter
        regsub -all {\s*=\s*} $trimmed = flat
        set fields {}
        foreach field [regexp -all -inline {\S+} $flat] {
            if {[string first = $field] >= 0} {
                break
            }
            lappend fields $field
        }
        if {[llength $fields] < 2} {
            continue
        }
        lappend statements [dict create subckt $subckt name [lindex $fields 0] \
            nets [lrange $fields 1 end-1] model [lindex $fields end] \
            first $first last $index]
    }
    return $statements
}

# Base name of an extracted net: signoff names the pieces of NET as NET__*.
proc knobs::base_net {net} {
    set at [string first __ $net]
    if {$at > 0} {
        return [string range $net 0 $at-1]
    }
    return $net
}

proc knobs::matches {settings statement} {
    if {[dict get $statement subckt] ne [string tolower [dict get $settings subckt]]} {
        return 0
    }
    set found 0
    foreach pattern [dict get $settings instances] {
        if {[string match -nocase $pattern [dict get $statement name]]} {
            set found 1
            break
        }
    }
    if {!$found || ![string match -nocase [dict get $settings model] [dict get $statement model]]} {
        return 0
    }
    set alternatives [dict get $settings terminals]
    if {[llength $alternatives] == 0} {
        return 1
    }
    set bases [lmap net [dict get $statement nets] {knobs::base_net $net}]
    foreach alternative $alternatives {
        if {[llength $alternative] > [llength $bases]} {
            continue
        }
        set fits 1
        foreach pattern $alternative base $bases {
            if {$pattern ne "" && ![string match -nocase $pattern $base]} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return 1
        }
    }
    return 0
}

# Physical line and span of the value of PARAMETER=VALUE in a statement,
# which must give the parameter exactly once.
proc knobs::locate {lines statement parameter} {
    set name [regsub -all {\W} $parameter {\\&}]
    set pattern "(?i)(?:^\\+?|\\s)$name\\s*=\\s*(\[^\\s=\]+)"
    set found {}
    for {set index [dict get $statement first]} {$index <= [dict get $statement last]} {incr index} {
        foreach {whole value_span} [regexp -all -inline -indices $pattern [lindex $lines $index]] {
            lappend found [list $index $value_span]
        }
    }
    if {[llength $found] == 0} {
        error "instance [dict get $statement name] in [dict get $statement subckt] has no $parameter"
    }
    if {[llength $found] > 1} {
        error "instance [dict get $statement name] in [dict get $statement subckt] gives $parameter twice"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
#  Values and edits
# ------------------------------------------------------------------------------

# Instances a knob selects in one netlist text, which must number exactly
# its count.
proc knobs::select {name settings lines} {
    set selected {}
    foreach statement [knobs::statements $lines] {
        if {[knobs::matches $settings $statement]} {
            lappend selected $statement
        }
    }
    set expected [dict get $settings count]
    if {[llength $selected] != $expected} {
        error "knob $name selects [llength $selected] instances in\
            [dict get $settings subckt] of [dict get $settings file], $expected expected"
    }
    return $selected
}

# The one value that every selected parameter holds.
proc knobs::value {name settings text} {
    set lines [split $text \n]
    set value ""
    foreach statement [knobs::select $name $settings $lines] {
        foreach parameter [dict get $settings parameters] {
            lassign [knobs::locate $lines $statement $parameter] index span
            set field [string range [lindex $lines $index] {*}$span]
            if {[catch {knobs::number $field} number]} {
                error "knob $name: $parameter of [dict get $statement name] is $field,\
                    not a plain number"
            }
            if {$value eq ""} {
                set value $number
            } elseif {abs($number - $value) > 1e-9 * abs($value)} {
                error "knob $name: the selected values differ ($value and $number on\
                    [dict get $statement name] $parameter)"
            }
        }
    }
    return $value
}

# Text with every selected parameter set to value.
proc knobs::set_value {name settings text value} {
    set lines [split $text \n]
    set written [knobs::format_number $value]
    foreach statement [knobs::select $name $settings $lines] {
        foreach parameter [dict get $settings parameters] {
            lassign [knobs::locate $lines $statement $parameter] index span
            lset lines $index [string replace [lindex $lines $index] {*}$span $written]
        }
    }
    return [join $lines \n]
}

# Edits a run folder copy: changes is a dict of knob name and value.
proc knobs::apply {knobs folder changes} {
    set texts [dict create]
    dict for {name value} $changes {
        set file [dict get $knobs $name file]
        if {![dict exists $texts $file]} {
            set path [file join $folder $file]
            if {![file isfile $path]} {
                error "knob $name: $file not found in $folder"
            }
            set channel [open $path r]
            dict set texts $file [read $channel]
            close $channel
        }
        dict set texts $file [knobs::set_value $name [dict get $knobs $name] \
            [dict get $texts $file] $value]
    }
    dict for {file text} $texts {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
}
