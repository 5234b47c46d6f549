# ==============================================================================
#  rawgen.tcl  synthetic ngspice ASCII raw files for tests
# ==============================================================================

namespace eval rawgen {
    variable pi   [expr {acos(-1.0)}]
    variable date "Thu Jan  1 00:00:00  1970"
}

# ------------------------------------------------------------------------------
#  Raw file text
# ------------------------------------------------------------------------------

# A plot is a dict with plotname, flags, and vectors as a list of
# {name type values}, with complex values as {re im} pairs.
proc rawgen::plot_text {plot} {
    variable date
    set flags [dict get $plot flags]
    set vectors [dict get $plot vectors]
    set points [llength [lindex $vectors 0 2]]

    set text ""
    append text "Title: synthetic plot written by tests/cases/meas/rawgen.tcl\n"
    append text "Date: $date\n"
    append text "Plotname: [dict get $plot plotname]\n"
    append text "Flags: $flags\n"
    append text "No. Variables: [llength $vectors]\n"
    append text "No. Points: $points\n"
    append text "Variables:\n"
    set slot 0
    foreach vector $vectors {
        lassign $vector name type values
        if {[llength $values] != $points} {
            error "vector $name has [llength $values] values, $points expected"
        }
        append text "\t$slot\t$name\t$type\n"
        incr slot
    }
    append text "Values:\n"
    for {set point 0} {$point < $points} {incr point} {
        set lead " $point"
        foreach vector $vectors {
            set value [lindex $vector 2 $point]
            if {$flags eq "complex"} {
                lassign $value re im
                append text [format "%s\t%.15e,%.15e\n" $lead $re $im]
            } else {
                append text [format "%s\t%.15e\n" $lead $value]
            }
            set lead ""
        }
        append text "\n"
    }
    return $text
}

proc rawgen::write {path plots} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    foreach plot $plots {
        puts -nonewline $channel [rawgen::plot_text $plot]
    }
    close $channel
    return $path
}

proc rawgen::polar {magnitude degrees} {
    variable pi
    set angle [expr {$degrees * $pi / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# ------------------------------------------------------------------------------
#  S-parameter plots
# ------------------------------------------------------------------------------

# One sp plot. S21, S11 and S22 are lists of {re im}, one per frequency, and
# constants is a dict of vector name and value.
proc rawgen::sp_plot {frequencies s21 s11 s22 constants} {
    set vectors [list [list frequency frequency [lmap f $frequencies {list $f 0.0}]]]
    lappend vectors [list s_1_1 s-param $s11]
    lappend vectors [list s_2_1 s-param $s21]
    lappend vectors [list s_2_2 s-param $s22]
    dict for {name value} $constants {
        lappend vectors [list $name notype [lmap f $frequencies {list $value 0.0}]]
    }
    return [dict create plotname "SP Analysis" flags complex vectors $vectors]
}

# Attenuator state plots. The model is a command prefix called with state and
# frequency that returns {atten_db phase_deg s11_db s22_db}.
proc rawgen::state_plots {frequencies model {order {}}} {
    if {[llength $order] == 0} {
        for {set state 0} {$state < 64} {incr state} {
            lappend order $state
        }
    }
    set plots {}
    foreach state $order {
        set s21 {}
        set s11 {}
        set s22 {}
        foreach frequency $frequencies {
            lassign [{*}$model $state $frequency] atten phase s11_db s22_db
            lappend s21 [rawgen::polar [expr {10.0 ** (-$atten / 20.0)}] $phase]
            lappend s11 [rawgen::polar [expr {10.0 ** ($s11_db / 20.0)}] 30.0]
            lappend s22 [rawgen::polar [expr {10.0 ** ($s22_db / 20.0)}] -60.0]
        }
        lappend plots [rawgen::sp_plot $frequencies $s21 $s11 $s22 [dict create state $state]]
    }
    return $plots
}

# ------------------------------------------------------------------------------
#  Transient plots
# ------------------------------------------------------------------------------

# Uniform time points from start, count points at step.
proc rawgen::time_axis {start step count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

proc rawgen::tran_plot {times name values constants} {
    set vectors [list [list time time $times] [list $name voltage $values]]
    dict for {constant value} $constants {
        lappend vectors [list $constant notype [lrepeat [llength $times] $value]]
    }
    return [dict create plotname "Transient Analysis" flags real vectors $vectors]
}

# Carrier with tones at carrier -/+ offset, whose amplitudes lower and upper
# are relative to the carrier.
proc rawgen::two_tone_am {times amplitude carrier offset lower upper} {
    variable pi
    set values {}
    foreach time $times {
        set center [expr {2.0 * $pi * $carrier * $time}]
        set side [expr {2.0 * $pi * $offset * $time}]
        lappend values [expr {$amplitude * (cos($center)
            + $lower * cos($center - $side) + $upper * cos($center + $side))}]
    }
    return $values
}

# Envelope steps at edge from amplitude * (1 + depth) and then decays to
# amplitude with time constant tau.
proc rawgen::settling_carrier {times amplitude carrier edge depth tau} {
    variable pi
    set values {}
    foreach time $times {
        if {$time < $edge} {
            set envelope [expr {$amplitude * (1.0 + $depth)}]
        } else {
            set envelope [expr {$amplitude * (1.0 + $depth * exp(-($time - $edge) / $tau))}]
        }
        lappend values [expr {$envelope * cos(2.0 * $pi * $carrier * $time)}]
    }
    return $values
}

# Memoryless stage y = a1 x - a3 x^3 driven from a matched source.
proc rawgen::cubic_stage {times source_peak carrier a1 a3} {
    variable pi
    set values {}
    foreach time $times {
        set x [expr {$source_peak / 2.0 * cos(2.0 * $pi * $carrier * $time)}]
        lappend values [expr {$a1 * $x - $a3 * $x * $x * $x}]
    }
    return $values
}

# Memoryless stage y = limit * tanh(gain * x / limit).
proc rawgen::tanh_stage {times source_peak carrier gain limit} {
    variable pi
    set values {}
    foreach time $times {
        set x [expr {$source_peak / 2.0 * cos(2.0 * $pi * $carrier * $time)}]
        lappend values [expr {$limit * tanh($gain * $x / $limit)}]
    }
    return $values
}

# Open-circuit source peak for an available power into 50 ohm.
proc rawgen::source_peak {pin_dbm} {
    return [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($pin_dbm / 10.0))}]
}

# ------------------------------------------------------------------------------
#  Glitch runs
# ------------------------------------------------------------------------------

# Transient plot of several outputs, vectors given as a list of name and
# values.
proc rawgen::outputs_plot {times vectors constants} {
    set columns [list [list time time $times]]
    foreach {name values} $vectors {
        lappend columns [list $name voltage $values]
    }
    dict for {constant value} $constants {
        lappend columns [list $constant notype [lrepeat [llength $times] $value]]
    }
    return [dict create plotname "Transient Analysis" flags real vectors $columns]
}

# Constant vectors of a glitch deck for the words in their order.
proc rawgen::glitch_constants {first_edge spacing width words} {
    set constants [dict create first_edge $first_edge edge_spacing $spacing \
        le_width $width word_count [llength $words]]
    set index 0
    foreach word $words {
        dict set constants word_$index $word
        incr index
    }
    return $constants
}

# Output envelope of a series of words, full_scale less 0.5 dB a step of the
# word. Change k (from word k - 1 to word k) takes effect delay after its LE
# rising edge at first_edge + (k - 1) spacing.
proc rawgen::word_envelope {times full_scale first_edge spacing words {delay 0.0}} {
    set last [expr {[llength $words] - 1}]
    set levels [lmap word $words {expr {$full_scale * 10.0 ** (-0.5 * $word / 20.0)}}]
    set envelope {}
    foreach time $times {
        set change [expr {int(floor(($time - $first_edge - $delay) / $spacing + 1e-9)) + 1}]
        set change [expr {min(max($change, 0), $last)}]
        lappend envelope [lindex $levels $change]
    }
    return $envelope
}

# Carrier of the given envelope, one value a time point, plus an optional
# common-mode waveform.
proc rawgen::enveloped_carrier {times carrier envelope {common {}}} {
    variable pi
    if {[llength $common] == 0} {
        set common [lrepeat [llength $times] 0.0]
    }
    set values {}
    foreach time $times amplitude $envelope offset $common {
        lappend values [expr {$amplitude * cos(2.0 * $pi * $carrier * $time) + $offset}]
    }
    return $values
}
