# ==============================================================================
#  raw.tcl  ngspice ASCII raw file reader
# ==============================================================================

namespace eval raw {
    variable loops
    variable vector_attributes {min max color grid plot dims scale}
}

# ------------------------------------------------------------------------------
#  File level
# ------------------------------------------------------------------------------

proc raw::load {path} {
    if {![file exists $path]} {
        error "raw file not found: $path"
    }
    if {![file isfile $path]} {
        error "not a regular file: $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1 -translation auto
    set text [::read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        error "raw file is empty: $path"
    }
    if {[string first "\0" $text] >= 0 || [regexp -line {^Binary:} $text]} {
        error "binary raw file (set filetype=ascii before writing): $path"
    }

    # The last value of a cut file can still look like a whole number, so an
    # unterminated last line is taken as truncation.
    if {[string index $text end] ne "\n"} {
        error "raw file is truncated (last line unterminated): $path"
    }

    set lines [lrange [split $text \n] 0 end-1]
    set plots {}
    set index 0
    set count [llength $lines]
    while {1} {
        while {$index < $count && [string trim [lindex $lines $index]] eq ""} {
            incr index
        }
        if {$index >= $count} {
            break
        }
        if {[catch {raw::ParsePlot $lines $index} result]} {
            error "$path: plot [expr {[llength $plots] + 1}]: $result"
        }
        lassign $result plot index
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "no plots in raw file: $path"
    }
    return $plots
}

# ------------------------------------------------------------------------------
#  Plot header
# ------------------------------------------------------------------------------

proc raw::ParsePlot {lines index} {
    variable vector_attributes

    set header [dict create]
    set count [llength $lines]

    # header lines
    while {1} {
        if {$index >= $count} {
            error "truncated header (no Variables: line)"
        }
        set line [string trimright [lindex $lines $index]]
        set number [expr {$index + 1}]
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "line $number: unexpected line in header: [string range $line 0 60]"
        }
        set key [string tolower $key]
        switch -- $key {
            title - date - plotname - flags - "no. variables" - "no. points" {
                if {[dict exists $header $key]} {
                    error "line $number: repeated header field '$key'"
                }
                dict set header $key $value
            }
            command - option - dimensions {
                dict lappend header $key $value
            }
            default {
                error "line $number: unknown header field '$key'"
            }
        }
    }
    foreach key {title date plotname flags "no. variables" "no. points"} {
        if {![dict exists $header $key]} {
            error "header field '$key' missing"
        }
    }

    # flags
    set kind ""
    foreach flag [string tolower [dict get $header flags]] {
        switch -- $flag {
            real - complex {
                if {$kind ne ""} {
                    error "conflicting flags '[dict get $header flags]'"
                }
                set kind $flag
            }
            padded {}
            default {
                error "unsupported flag '$flag'"
            }
        }
    }
    if {$kind eq ""} {
        error "flags give neither real nor complex"
    }

    # counts
    foreach {key label} {"no. variables" variables "no. points" points} {
        set value [string trim [dict get $header $key]]
        if {![string is digit -strict $value]} {
            error "bad count of $label: '$value'"
        }
        set $label [scan $value %d]
    }
    if {$variables < 1} {
        error "plot has no variables"
    }
    if {$points < 1} {
        error "plot has no points"
    }

    # variable list
    set names {}
    set lengths {}
    for {set slot 0} {$slot < $variables} {incr slot} {
        if {$index >= $count} {
            error "truncated variable list"
        }
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3} {
            error "line $number: bad variable line: [string trim $line]"
        }
        lassign $fields slot_text name type
        if {$slot_text ne $slot} {
            error "line $number: variable index '$slot_text' where $slot was due"
        }
        set name [string tolower $name]
        if {$name in $names} {
            error "line $number: vector '$name' listed twice"
        }
        set length $points
        foreach attribute [lrange $fields 3 end] {
            if {![regexp {^([a-z]+)=(.*)$} $attribute -> attribute_key attribute_value]
                    || $attribute_key ni $vector_attributes} {
                error "line $number: unknown variable attribute '$attribute'"
            }
            # Shorter vectors (scalars made with let) are padded with zeros to
            # the plot length, so they are cut back to their own length here.
            if {$attribute_key eq "dims"} {
                if {![string is digit -strict $attribute_value]} {
                    error "line $number: unsupported dims '$attribute_value'"
                }
                set length [scan $attribute_value %d]
                if {$length < 1 || $length > $points} {
                    error "line $number: dims=$length out of range"
                }
            }
        }
        lappend names $name
        lappend lengths $length
    }

    if {$index >= $count || [string trimright [lindex $lines $index]] ne "Values:"} {
        error "line [expr {$index + 1}]: 'Values:' expected after the variable list"
    }
    incr index

    lassign [raw::ParseValues $lines $index $kind $names $points] vectors index

    # drop padding
    foreach name $names length $lengths {
        if {$length < $points} {
            dict set vectors $name [lrange [dict get $vectors $name] 0 $length-1]
        }
    }

    set plot [dict create \
        title    [dict get $header title] \
        plotname [dict get $header plotname] \
        flags    $kind \
        points   $points \
        names    $names \
        vectors  $vectors]
    return [list $plot $index]
}

# ------------------------------------------------------------------------------
#  Plot values
# ------------------------------------------------------------------------------

proc raw::ParseValues {lines index kind names points} {
    variable loops

    set first $index
    set index [lsearch -start $first -glob $lines {[A-Za-z]*}]
    if {$index < 0} {
        set index [llength $lines]
    }
    set chunk [join [lrange $lines $first $index-1] " "]

    # With only these characters present the chunk is a plain Tcl list.
    if {[regexp {[^-+0-9eE.,\s]} $chunk]} {
        regexp {\S*[^-+0-9eE.,\s]\S*} $chunk token
        error "not a number: '[string range $token 0 40]'"
    }

    set variables [llength $names]
    set expected [expr {$points * ($variables + 1)}]
    set found [llength $chunk]
    if {$found < $expected} {
        error "truncated values ($found fields where $expected were due)"
    }
    if {$found > $expected} {
        error "value count mismatch ($found fields where $expected were due)"
    }

    # Tcl reads a leading zero as octal, which ngspice never writes.
    foreach pattern {0[0-9]* [-+]0[0-9]* *,0[0-9]* *,[-+]0[0-9]*} {
        set bad [lsearch -glob $chunk $pattern]
        if {$bad >= 0} {
            error "not a number: '[lindex $chunk $bad]'"
        }
    }

    set key $kind,$variables
    if {![info exists loops($key)]} {
        set loops($key) [raw::ValueLoop $kind $variables]
    }
    set columns [apply $loops($key) $chunk]

    set vectors [dict create]
    foreach name $names column $columns {
        set flat [expr {$kind eq "real" ? $column : [concat {*}$column]}]
        set high [tcl::mathfunc::max {*}$flat]
        set low  [tcl::mathfunc::min {*}$flat]
        if {$high == Inf || $low == -Inf} {
            error "vector '$name' holds a value out of range"
        }
        dict set vectors $name $column
    }
    return [list $vectors $index]
}

# The loop is built per variable count so that apply compiles it once, which
# is far faster than a foreach over a computed body.
proc raw::ValueLoop {kind variables} {
    set loop_variables [list point_text]
    set setup ""
    set body {
        if {$point_text ne $point} {
            error "point index '$point_text' where $point was due"
        }
    }
    set result ""
    for {set slot 0} {$slot < $variables} {incr slot} {
        lappend loop_variables value$slot
        append setup "set column$slot {}\n"
        append result " \$column$slot"
        if {$kind eq "real"} {
            append body "lappend column$slot \[expr {double(\$value$slot)}\]\n"
        } else {
            append body [string map [list @ $slot] {
                set pair [split $value@ ,]
                if {[llength $pair] != 2} {
                    error "complex value expected, found '$value@'"
                }
                lappend column@ [list [expr {double([lindex $pair 0])}] \
                    [expr {double([lindex $pair 1])}]]
            }]
        }
    }
    append body "incr point\n"

    set script [string map [list @SETUP@ $setup @VARIABLES@ [list $loop_variables] \
            @BODY@ $body @RESULT@ $result] {
        @SETUP@
        set point 0
        if {[catch {foreach @VARIABLES@ $chunk {@BODY@}} message]} {
            regsub {^expected floating-point number but got (".*").*$} $message \
                {not a number: \1} message
            error "point $point: $message"
        }
        return [list @RESULT@]
    }]
    return [list chunk $script]
}

# ------------------------------------------------------------------------------
#  Vector access
# ------------------------------------------------------------------------------

proc raw::vector {plot name} {
    set vectors [dict get $plot vectors]
    if {![dict exists $vectors $name]} {
        error "vector '$name' not found in plot '[dict get $plot plotname]'\
            (vectors: [join [dict get $plot names] {, }])"
    }
    return [dict get $vectors $name]
}

# Complex vectors as {re im} pairs, also for real plots.
proc raw::complex {plot name} {
    set values [raw::vector $plot $name]
    if {[dict get $plot flags] eq "complex"} {
        return $values
    }
    return [lmap value $values {list $value 0.0}]
}

# Real vectors, refusing complex data with an imaginary part.
proc raw::real {plot name} {
    set values [raw::vector $plot $name]
    if {[dict get $plot flags] eq "real"} {
        return $values
    }
    return [lmap pair $values {
        lassign $pair re im
        if {$im != 0.0} {
            error "vector '$name' has an imaginary part ($re,$im)"
        }
        set re
    }]
}

proc raw::constant {plot name} {
    set values [raw::real $plot $name]
    set first [lindex $values 0]
    foreach value $values {
        if {$value != $first} {
            error "vector '$name' is not constant ($first, $value)"
        }
    }
    return [expr {double($first)}]
}

proc raw::describe {plot} {
    return "'[dict get $plot plotname]' ([dict get $plot points] points)"
}
