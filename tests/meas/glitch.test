# ==============================================================================
#  glitch.test  glitch and settling of synthetic state changes
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Timeline
# ------------------------------------------------------------------------------

set carrier    2e9
set period     [expr {1.0 / $carrier}]
set sample     25e-12
set full_scale 0.1
set first_edge 10e-9
set spacing    40e-9
set width      20e-9

# Every state change and every feedthrough pulse is placed after its LE
# edge. Starting one on the next rising edge itself would leak, through the
# linear interpolation of the last sample, into the window that ends on that
# edge, which still belongs to the change before.
set latency    1e-9
set driver     0.1e-9

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc rise_of {change} {
    expr {$::first_edge + ($change - 1) * $::spacing}
}

proc fall_of {change} {
    expr {[rise_of $change] + $::width}
}

proc run_times {words} {
    set stop [expr {$::first_edge + ([llength $words] - 1) * $::spacing}]
    rawgen::time_axis 0.0 $::sample [expr {int(round($stop / $::sample)) + 1}]
}

# Words switched shortly after the rising edge of LE, or exactly at the
# falling edge with at fall.
proc stepped {times words {at rise}} {
    set delay [expr {$at eq "fall" ? $::width : $::latency}]
    rawgen::word_envelope $times $::full_scale $::first_edge $::spacing $words $delay
}

# Envelope raised by db from start for length.
proc bump {times envelope start length db} {
    set factor [expr {10.0 ** ($db / 20.0)}]
    set stop [expr {$start + $length}]
    lmap time $times amplitude $envelope {
        if {$time >= $start - 1e-15 && $time < $stop - 1e-15} {
            expr {$amplitude * $factor}
        } else {
            set amplitude
        }
    }
}

# Envelope times 1 + depth exp(-(t - edge) / tau) from edge on.
proc settling {times envelope edge depth tau} {
    lmap time $times amplitude $envelope {
        if {$time >= $edge - 1e-15} {
            expr {$amplitude * (1.0 + $depth * exp(-($time - $edge) / $tau))}
        } else {
            set amplitude
        }
    }
}

# Common-mode pulse of height at edge, decaying with tau, added to waveform.
proc pulse {times waveform edge height tau} {
    lmap time $times value $waveform {
        if {$time >= $edge - 1e-15} {
            expr {$value + $height * exp(-($time - $edge) / $tau)}
        } else {
            set value
        }
    }
}

# Both chains as the decks write them, the opposite one with the negated
# carrier and the same common-mode waveform. Constants named in omit are
# left out, and those in overrides take the values given there.
proc glitch_raw {times envelope words {common {}} {omit {}} {overrides {}}} {
    set negated [lmap amplitude $envelope {expr {-$amplitude}}]
    set outputs [list \
        v(out)          [rawgen::enveloped_carrier $times $::carrier $envelope $common] \
        v(out_opposite) [rawgen::enveloped_carrier $times $::carrier $negated $common]]
    set constants [rawgen::glitch_constants $::first_edge $::spacing $::width $words]
    set constants [dict merge $constants $overrides]
    foreach name $omit {
        dict unset constants $name
    }
    rawgen::write [support::path glitch.raw] [list [rawgen::outputs_plot $times $outputs $constants]]
}

proc glitch_figures {raw args} {
    support::measure glitch_post.tcl $raw --carrier $::carrier {*}$args
}

# Names of figures that are missing, extra or further than tolerance from
# the expected dict, empty when all agree.
proc misses {figures expected tolerance} {
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend wrong "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend wrong "$name = [dict get $figures $name], not $value"
        }
    }
    foreach name [dict keys $figures] {
        if {![dict exists $expected $name]} {
            lappend wrong "$name extra"
        }
    }
    return $wrong
}

# Scale of the mean of envelope windows behind an exponential settling:
# a window starting s after the edge has mean 1 + scale exp(-s/tau).
proc window_scale {depth tau} {
    set period $::period
    expr {$depth * $tau / $period * (1 - exp(-$period / $tau))}
}

# Known settling time in ns. The envelope windows start every quarter
# period, the edge being on that grid, and the time is the end of the last
# window whose mean lies outside 0.1 dB. A window within 5 percent of the
# limit makes the answer unsafe, so that is refused here rather than tested.
proc expected_settle_ns {depth tau} {
    set period $::period
    set scale [window_scale $depth $tau]
    set last -1
    for {set k 0} {$k < 400} {incr k} {
        set deviation [expr {abs(20 * log10(1 + $scale * exp(-$k * $period / 4 / $tau)))}]
        if {abs($deviation - 0.1) < 0.005} {
            error "window $k sits on the limit"
        }
        if {$deviation > 0.1} {
            set last $k
        }
    }
    format %.3f [expr {($last / 4.0 + 1) * $period * 1e9}]
}

# Known glitch of an overshoot to the louder state, in dB.
proc expected_overshoot_db {depth tau} {
    format %.3f [expr {20 * log10(1 + [window_scale $depth $tau])}]
}

set series {63 0 31 32}

# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

test glitch-model-values {hand values of the settling model} -body {
    list [expected_settle_ns 0.4 1e-9] [expected_settle_ns -0.4 1e-9] [expected_overshoot_db 0.4 1e-9]
} -result {3.750 3.750 2.377}

test glitch-instant {steps while LE is high give no glitch and no settling} -body {
    set times [run_times $series]
    set figures [glitch_figures [glitch_raw $times [stepped $times $series] $series]]
    list [dict keys $figures] [misses $figures {
        glitch_db 0 glitch_settle_ns 0
        glitch_63_0_db 0 glitch_settle_63_0_ns 0
        glitch_0_31_db 0 glitch_settle_0_31_ns 0
        glitch_31_32_db 0 glitch_settle_31_32_ns 0
    } 0.001]
} -result {{glitch_db glitch_settle_ns glitch_63_0_db glitch_settle_63_0_ns glitch_0_31_db\
    glitch_settle_0_31_ns glitch_31_32_db glitch_settle_31_32_ns} {}}

# A window ending up to three quarters of a period after the step still
# holds a quarter period of the old state, 0.13 dB out even for 31 to 32.
test glitch-step-at-fall {steps at the falling edges settle in 0.375 ns} -body {
    set times [run_times $series]
    set figures [glitch_figures [glitch_raw $times [stepped $times $series fall] $series]]
    misses $figures {
        glitch_db 0 glitch_settle_ns 0.375
        glitch_63_0_db 0 glitch_settle_63_0_ns 0.375
        glitch_0_31_db 0 glitch_settle_0_31_ns 0.375
        glitch_31_32_db 0 glitch_settle_31_32_ns 0.375
    } 0.001
} -result {}

# The 3 dB bump sits on state 32, 0.5 dB below the louder end state 31.
test glitch-bumps {bumps of 2 and 3 dB for 3 ns while LE is high} -body {
    set times [run_times $series]
    set envelope [stepped $times $series]
    set envelope [bump $times $envelope [expr {[rise_of 1] + 5e-9}] 3e-9 2.0]
    set envelope [bump $times $envelope [expr {[rise_of 3] + 5e-9}] 3e-9 3.0]
    misses [glitch_figures [glitch_raw $times $envelope $series]] {
        glitch_db 2.5 glitch_settle_ns 0
        glitch_63_0_db 2.0 glitch_settle_63_0_ns 0
        glitch_0_31_db 0 glitch_settle_0_31_ns 0
        glitch_31_32_db 2.5 glitch_settle_31_32_ns 0
    } 0.05
} -result {}

# The hand value takes the window mean. The sampled carrier reads about
# 0.02 dB higher on the fast first window, inside the 0.05 dB allowed.
test glitch-overshoot {overshoot of 0.4 with 1 ns after LE falls, worst change last} -body {
    set words {10 20 10}
    set times [run_times $words]
    set envelope [settling $times [stepped $times $words fall] [fall_of 2] 0.4 1e-9]
    set figures [glitch_figures [glitch_raw $times $envelope $words]]
    set peak [expected_overshoot_db 0.4 1e-9]
    set settle [expected_settle_ns 0.4 1e-9]
    concat \
        [misses [dict filter $figures key *_db] [list \
            glitch_db       $peak \
            glitch_10_20_db 0 \
            glitch_20_10_db $peak] 0.05] \
        [misses [dict filter $figures key *_ns] [list \
            glitch_settle_ns       $settle \
            glitch_settle_10_20_ns 0.375 \
            glitch_settle_20_10_ns $settle] 0.001]
} -result {}

test glitch-undershoot {undershoot settles as the overshoot and adds no glitch} -body {
    set words {20 10}
    set times [run_times $words]
    set envelope [settling $times [stepped $times $words fall] [fall_of 1] -0.4 1e-9]
    misses [glitch_figures [glitch_raw $times $envelope $words]] [list \
        glitch_db 0 glitch_settle_ns [expected_settle_ns -0.4 1e-9] \
        glitch_20_10_db 0 glitch_settle_20_10_ns [expected_settle_ns -0.4 1e-9]] 0.001
} -result {}

test glitch-prefix {--prefix renames every figure} -body {
    set times [run_times $series]
    dict keys [glitch_figures [glitch_raw $times [stepped $times $series] $series] --prefix glitch_serial]
} -result {glitch_serial_db glitch_serial_settle_ns glitch_serial_63_0_db glitch_serial_settle_63_0_ns\
    glitch_serial_0_31_db glitch_serial_settle_0_31_ns glitch_serial_31_32_db glitch_serial_settle_31_32_ns}

# A step 1.4 dB off its nominal 0.5 dB is still taken as the change.
test glitch-step-within-limit {0 to 1 moving the output by 1.9 dB} -body {
    set times [run_times {0 1}]
    misses [glitch_figures [glitch_raw $times [stepped $times {0 3.8}] {0 1}]] {
        glitch_db 0 glitch_settle_ns 0 glitch_0_1_db 0 glitch_settle_0_1_ns 0
    } 0.001
} -result {}

# ------------------------------------------------------------------------------
#  Feedthrough
# ------------------------------------------------------------------------------

# Common mode of 5 mV after each rising edge of LE and -3 mV after each
# falling edge, decaying with 0.2 ns. States 62 and 63 keep the carrier
# small against it.
proc feedthrough_raw {} {
    set words {62 63 62}
    set times [run_times $words]
    set common [lrepeat [llength $times] 0.0]
    for {set change 1} {$change < [llength $words]} {incr change} {
        set common [pulse $times $common [expr {[rise_of $change] + $::driver}] 5e-3 0.2e-9]
        set common [pulse $times $common [expr {[fall_of $change] + $::driver}] -3e-3 0.2e-9]
    }
    glitch_raw $times [stepped $times $words] $words $common
}

test glitch-feedthrough {--opposite removes the common mode and reports its peak} -body {
    misses [glitch_figures [feedthrough_raw] --opposite v(out_opposite)] {
        glitch_db 0 glitch_settle_ns 0
        glitch_62_63_db 0 glitch_settle_62_63_ns 0
        glitch_63_62_db 0 glitch_settle_63_62_ns 0
        glitch_feedthrough_mv 5.0
    } 0.001
} -result {}

test glitch-feedthrough-leaks {one chain alone takes the common mode for a glitch} -body {
    set figures [glitch_figures [feedthrough_raw]]
    list [expr {[support::figure $figures glitch_db] > 1.0}] \
        [expr {[support::figure $figures glitch_settle_ns] > 0.5}] \
        [dict exists $figures glitch_feedthrough_mv]
} -result {1 1 0}

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

test glitch-no-change {output constant across 0 to 63} -body {
    set times [run_times {0 63}]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times {0 0}] {0 63}] --carrier $carrier
} -match glob -result {*change 0 to 63*not about 31.5 dB*}

test glitch-step-too-far {0 to 1 moving the output by 2.1 dB} -body {
    set times [run_times {0 1}]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times {0 4.2}] {0 1}] --carrier $carrier
} -match glob -result {*change 0 to 1*not about 0.5 dB*}

# The band is taken about the mean of the last ten periods, which still holds
# part of a slow tail, so the time constant must be long for the change to
# fail.
test glitch-not-settled {time constant of 10 ns, out of band after the next reference starts} -body {
    set words {20 10 20}
    set times [run_times $words]
    set envelope [settling $times [stepped $times $words fall] [fall_of 1] 0.5 10e-9]
    support::refusal glitch_post.tcl [glitch_raw $times $envelope $words] --carrier $carrier
} -match glob -result {*change 20 to 10*does not settle*}

test glitch-refused-quietly {a refused run prints no figures} -body {
    set times [run_times {0 63}]
    support::refused glitch_post.tcl [glitch_raw $times [stepped $times {0 0}] {0 63}] --carrier $carrier
} -result refused

test glitch-no-word-count {word_count not written} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series {} word_count] \
        --carrier $carrier
} -match glob -result {*word_count*not found*}

test glitch-no-word {word_2 not written} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series {} word_2] \
        --carrier $carrier
} -match glob -result {*word_2*not found*}

test glitch-one-word {a single state} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series {} {} \
        {word_count 1}] --carrier $carrier
} -match glob -result {*fewer than two states*}

test glitch-no-opposite {--opposite names a vector the plot lacks} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series] \
        --carrier $carrier --opposite v(out_spare)
} -match glob -result {*v(out_spare)*not found*}

test glitch-unknown-option {option not known} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series] \
        --carrier $carrier --window 10
} -match glob -result {*unknown option --window*}

test glitch-no-carrier-option {--carrier not given} -body {
    set times [run_times $series]
    support::refusal glitch_post.tcl [glitch_raw $times [stepped $times $series] $series]
} -match glob -result {*--carrier is required*}

support::cleanup
cleanupTests
