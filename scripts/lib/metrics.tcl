# ==============================================================================
#  metrics.tcl  RF figures, correlation and command-line helpers
# ==============================================================================

namespace eval metrics {
    variable pi [expr {acos(-1.0)}]

    # Sideband and floor levels are clipped here rather than failing on log(0),
    # which only an ideal synthetic waveform can reach.
    variable tiny_ratio 1e-20
}

# ------------------------------------------------------------------------------
#  Complex values as {re im}
# ------------------------------------------------------------------------------

proc metrics::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc metrics::phase_deg {z} {
    variable pi
    lassign $z re im
    if {$re == 0.0 && $im == 0.0} {
        error "phase of a zero value"
    }
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc metrics::subtract {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re - $b_re}] [expr {$a_im - $b_im}]]
}

# ------------------------------------------------------------------------------
#  Levels and phases
# ------------------------------------------------------------------------------

proc metrics::db20 {ratio} {
    if {!($ratio > 0.0)} {
        error "level of a non-positive ratio ($ratio)"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc metrics::db20_clipped {ratio} {
    variable tiny_ratio
    return [metrics::db20 [expr {max($ratio, $tiny_ratio)}]]
}

proc metrics::atten_db {s21} {
    return [expr {-[metrics::db20 [metrics::magnitude $s21]]}]
}

# Attenuation of each state from 1 up, relative to state 0, less its
# nominal steps of lsb; attens is indexed by state.
proc metrics::step_errors {attens lsb} {
    set a0 [lindex $attens 0]
    set errors {}
    for {set state 1} {$state < [llength $attens]} {incr state} {
        lappend errors [expr {[lindex $attens $state] - $a0 - $lsb * $state}]
    }
    return $errors
}

# Result lies in (-180, 180].
proc metrics::wrap180 {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc metrics::relative_phase_deg {z reference} {
    return [metrics::wrap180 [expr {[metrics::phase_deg $z] - [metrics::phase_deg $reference]}]]
}

proc metrics::supply_sideband_dbc {plus minus nominal} {
    set swing [metrics::magnitude [metrics::subtract $plus $minus]]
    set carrier [metrics::magnitude $nominal]
    if {$carrier == 0.0} {
        error "S21 at nominal supply is zero"
    }
    return [metrics::db20_clipped [expr {$swing / (4.0 * $carrier)}]]
}

# ------------------------------------------------------------------------------
#  Statistics
# ------------------------------------------------------------------------------

proc metrics::mean {values} {
    if {[llength $values] == 0} {
        error "mean of an empty list"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc metrics::rms {values} {
    if {[llength $values] == 0} {
        error "RMS of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Index of the largest value, the first one on a tie.
proc metrics::max_index {values} {
    if {[llength $values] == 0} {
        error "maximum of an empty list"
    }
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

proc metrics::max_of {values} {
    return [lindex $values [metrics::max_index $values]]
}

proc metrics::min_of {values} {
    if {[llength $values] == 0} {
        error "minimum of an empty list"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Linear interpolation of x where y reaches target between two points.
proc metrics::crossing {x0 y0 x1 y1 target} {
    if {$y1 == $y0} {
        return $x0
    }
    return [expr {$x0 + ($target - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

# ------------------------------------------------------------------------------
#  Band figures of the 64 states
# ------------------------------------------------------------------------------

# The S-parameter vectors are lists indexed by state of lists indexed by
# point of {re im}. The result is a dict of the figures that sparams_post
# prints, in its order.
proc metrics::band_figures {s21 s11 s22 frequencies lsb} {
    set il_ref     {}
    set rms_error  {}
    set phase_peak {}
    set spread     {}
    set phase_rms  {}
    set s11_db     {}
    set s22_db     {}
    set states [llength $s21]

    # per frequency
    set point 0
    foreach frequency $frequencies {
        set reference [lindex $s21 0 $point]
        set a0 [metrics::atten_db $reference]
        lappend il_ref $a0

        set attens [list $a0]
        set phases {}
        for {set state 1} {$state < $states} {incr state} {
            set s21_state [lindex $s21 $state $point]
            lappend attens [metrics::atten_db $s21_state]
            lappend phases [metrics::relative_phase_deg $s21_state $reference]
        }
        lappend rms_error [metrics::rms [metrics::step_errors $attens $lsb]]
        lappend phase_peak [metrics::max_of [lmap phase $phases {expr {abs($phase)}}]]
        lappend spread [expr {max(0.0, [metrics::max_of $phases]) - min(0.0, [metrics::min_of $phases])}]
        lappend phase_rms [metrics::rms $phases]

        for {set state 0} {$state < $states} {incr state} {
            lappend s11_db [metrics::db20_clipped [metrics::magnitude [lindex $s11 $state $point]]]
            lappend s22_db [metrics::db20_clipped [metrics::magnitude [lindex $s22 $state $point]]]
        }
        incr point
    }

    set worst [metrics::max_index $rms_error]
    return [dict create \
        il_ref_db          [metrics::max_of $il_ref] \
        rms_error_db       [lindex $rms_error $worst] \
        rms_error_freq_ghz [expr {[lindex $frequencies $worst] / 1e9}] \
        phase_error_deg    [metrics::max_of $phase_peak] \
        phase_spread_deg   [metrics::max_of $spread] \
        phase_rms_deg      [metrics::max_of $phase_rms] \
        s11_db             [metrics::max_of $s11_db] \
        s22_db             [metrics::max_of $s22_db]]
}

# S21, S11 and S22 of every state of a sparams raw file, as a dict of
# frequencies, s21, s11 and s22 in the form that band_figures takes.
proc metrics::state_sparams {plots {count 64}} {
    set table [metrics::state_table $plots $count]
    set vectors [dict create frequencies [metrics::common_frequencies $plots]]
    foreach name {s21 s11 s22} vector {s_2_1 s_1_1 s_2_2} {
        set values {}
        for {set state 0} {$state < $count} {incr state} {
            lappend values [raw::complex [dict get $table $state] $vector]
        }
        dict set vectors $name $values
    }
    return $vectors
}

# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------

proc metrics::check_time {times} {
    if {[llength $times] < 2} {
        error "waveform has fewer than two time points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "time runs backwards at $time s"
        }
        set previous $time
    }
}

# Samples per carrier period: at least the minimum and twice the density of
# the simulator output. At equal density the periodic error of the linear
# interpolation aliases to near the carrier and shows as a false sideband
# (about -100 dBc for 7 ps steps at 1 GHz), so the grid is made denser.
proc metrics::samples_per_period {times frequency {minimum 64}} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set native [expr {([llength $times] - 1) / ($span * $frequency)}]
    return [expr {max($minimum, int(ceil(2.0 * $native - 1e-6)))}]
}

# Linear interpolation onto start + k * step, k = 0 .. count - 1. The data
# must cover the whole window up to start + count * step.
proc metrics::resample {times values start step count} {
    set last [expr {[llength $times] - 1}]
    set first_time [lindex $times 0]
    set last_time [lindex $times end]
    set stop [expr {$start + $count * $step}]
    set slack [expr {1e-9 * $step * $count}]
    if {$start < $first_time - $slack} {
        error "window starts at $start s, before the data ($first_time s)"
    }
    if {$stop > $last_time + $slack} {
        error "window runs to $stop s, past the end of the data ($last_time s)"
    }

    # binary search for the start
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $start} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set index $low
    set next [expr {$index + 1}]
    set t0 [lindex $times $index]
    set t1 [lindex $times $next]
    set v0 [lindex $values $index]
    set v1 [lindex $values $next]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$t1 <= $time && $next < $last} {
            set index $next
            incr next
            set t0 $t1
            set v0 $v1
            set t1 [lindex $times $next]
            set v1 [lindex $values $next]
        }
        if {$t1 > $t0} {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        } else {
            lappend samples $v1
        }
    }
    return $samples
}

# Complex amplitudes (peak) of uniformly spaced samples at each frequency, by
# direct correlation with absolute time as phase reference.
proc metrics::correlate {samples start step frequencies} {
    variable pi
    set count [llength $samples]
    if {$count == 0} {
        error "correlation over an empty window"
    }
    set result {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set re 0.0
        set im 0.0
        set k 0
        foreach sample $samples {
            set phase [expr {$omega * ($start + $k * $step)}]
            set re [expr {$re + $sample * cos($phase)}]
            set im [expr {$im - $sample * sin($phase)}]
            incr k
        }
        lappend result [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
    }
    return $result
}

# Peak amplitude at one frequency in consecutive windows of equal length.
proc metrics::window_amplitudes {samples start step frequency window} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set amplitudes {}
    set re 0.0
    set im 0.0
    set k 0
    set filled 0
    foreach sample $samples {
        set phase [expr {$omega * ($start + $k * $step)}]
        set re [expr {$re + $sample * cos($phase)}]
        set im [expr {$im - $sample * sin($phase)}]
        incr k
        incr filled
        if {$filled == $window} {
            lappend amplitudes [expr {2.0 * hypot($re, $im) / $window}]
            set re 0.0
            set im 0.0
            set filled 0
        }
    }
    return $amplitudes
}

# Outputs of two chains fed opposite carriers: half their difference is the
# carrier's response and half their sum the switching transient, returned
# as {carrier transient}.
proc metrics::opposite_halves {values opposite} {
    if {[llength $values] != [llength $opposite]} {
        error "the two outputs hold [llength $values] and [llength $opposite] points"
    }
    set carrier {}
    set transient {}
    foreach value $values other $opposite {
        lappend carrier [expr {0.5 * ($value - $other)}]
        lappend transient [expr {0.5 * ($value + $other)}]
    }
    return [list $carrier $transient]
}

# State changes of a glitch deck's plot, from its constants: a list of
# {from to rise fall next}, the times of LE's edges and of the next change's
# rising edge, in seconds.
proc metrics::glitch_changes {plot} {
    set first_edge [raw::constant $plot first_edge]
    set spacing [raw::constant $plot edge_spacing]
    set width [raw::constant $plot le_width]
    set count [metrics::whole_constant $plot word_count]
    if {$count < 2} {
        error "the plot holds fewer than two states"
    }
    set states {}
    for {set k 0} {$k < $count} {incr k} {
        lappend states [metrics::whole_constant $plot word_$k]
    }
    set changes {}
    for {set k 1} {$k < $count} {incr k} {
        set rise [expr {$first_edge + ($k - 1) * $spacing}]
        lappend changes [list [lindex $states [expr {$k - 1}]] [lindex $states $k] \
            $rise [expr {$rise + $width}] [expr {$rise + $spacing}]]
    }
    return $changes
}

# Carrier amplitude over one period, at offsets steps of each period from
# start to stop, as a list of {time amplitude} sorted by the window's end.
proc metrics::sliding_envelope {times values carrier start stop offsets} {
    set period [expr {1.0 / $carrier}]
    set per_period [metrics::samples_per_period $times $carrier]
    set step [expr {$period / $per_period}]
    set points {}
    for {set offset 0} {$offset < $offsets} {incr offset} {
        set first [expr {$start + $offset * $period / $offsets}]
        set windows [expr {int(floor(($stop - $first) / $period + 1e-9))}]
        set samples [metrics::resample $times $values $first $step [expr {$windows * $per_period}]]
        set index 0
        foreach amplitude [metrics::window_amplitudes $samples $first $step $carrier $per_period] {
            incr index
            lappend points [list [expr {$first + $index * $period}] $amplitude]
        }
    }
    return [lsort -real -index 0 $points]
}

# ------------------------------------------------------------------------------
#  Plot bookkeeping
# ------------------------------------------------------------------------------

# Whole-number value of a constant vector.
proc metrics::whole_constant {plot name} {
    set value [raw::constant $plot $name]
    if {$value != round($value)} {
        error "vector '$name' is not a whole number ($value)"
    }
    return [expr {int(round($value))}]
}

# Plots of states 0 .. count - 1, each present exactly once.
proc metrics::state_table {plots {count 64}} {
    set table [dict create]
    foreach plot $plots {
        set state [metrics::whole_constant $plot state]
        if {$state < 0 || $state >= $count} {
            error "state $state outside 0 .. [expr {$count - 1}]"
        }
        if {[dict exists $table $state]} {
            error "state $state appears more than once"
        }
        dict set table $state $plot
    }
    metrics::require_states $table $count
    return $table
}

# Refuses a dict keyed by state that lacks any of states 0 .. count - 1.
proc metrics::require_states {table count} {
    set missing {}
    for {set state 0} {$state < $count} {incr state} {
        if {![dict exists $table $state]} {
            lappend missing $state
        }
    }
    if {[llength $missing] > 0} {
        error "states missing: [join $missing {, }]"
    }
}

# Frequency list shared by every plot.
proc metrics::common_frequencies {plots} {
    set reference [raw::real [lindex $plots 0] frequency]
    foreach plot [lrange $plots 1 end] {
        set frequencies [raw::real $plot frequency]
        if {[llength $frequencies] != [llength $reference]} {
            error "plots differ in their number of frequencies\
                ([llength $reference] and [llength $frequencies])"
        }
        foreach a $reference b $frequencies {
            if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
                error "plots differ in their frequency lists ($a Hz and $b Hz)"
            }
        }
    }
    return $reference
}

# Index of a frequency in a list, within a millionth.
proc metrics::point_of {frequencies frequency} {
    set index 0
    foreach value $frequencies {
        if {abs($value - $frequency) <= 1e-6 * $frequency} {
            return $index
        }
        incr index
    }
    error "no point at [expr {$frequency / 1e9}] GHz in the frequency list"
}

# ------------------------------------------------------------------------------
#  Text tables
# ------------------------------------------------------------------------------

# Table as the documents give it: a header row, a rule, then a row a line,
# with columns padded to their widest cell.
proc metrics::pipe_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
        if {[llength $lines] == 1} {
            lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc metrics::number {text label} {
    if {![string is double -strict $text]
            || [string trimleft [string tolower $text] +-] in {nan inf infinity}} {
        error "$label must be a number, got '$text'"
    }
    return [expr {double($text)}]
}

# Figures of a log or record, each given exactly once as "name = number",
# for the names asked for; other lines are passed over.
proc metrics::read_figures {path names} {
    if {![file isfile $path]} {
        error "file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                || $name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$path: $name printed twice"
        }
        dict set figures $name [metrics::number $value "$path: $name"]
    }
    set missing [lmap name $names {
        if {[dict exists $figures $name]} continue
        set name
    }]
    if {[llength $missing] > 0} {
        error "$path: figures missing: [join $missing {, }]"
    }
    return $figures
}

# The spec holds option name, kind (number, count or text) and default. An
# empty default marks a required option and "-" an optional one.
proc metrics::parse_command_line {arguments spec usage} {
    set values [dict create]
    set kinds [dict create]
    foreach {option kind default} $spec {
        dict set kinds $option $kind
        if {$default ne "" && $default ne "-"} {
            dict set values $option $default
        }
    }

    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            if {![dict exists $kinds $word]} {
                error "unknown option $word\nusage: $usage"
            }
            if {[llength $arguments] == 0} {
                error "option $word needs a value\nusage: $usage"
            }
            set arguments [lassign $arguments value]
            switch -- [dict get $kinds $word] {
                number {
                    set value [metrics::number $value $word]
                }
                count {
                    if {![string is digit -strict $value] || [scan $value %d] < 1} {
                        error "$word must be a positive whole number, got '$value'"
                    }
                    set value [scan $value %d]
                }
            }
            dict set values $word $value
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 1} {
        error "exactly one raw file expected\nusage: $usage"
    }
    foreach {option kind default} $spec {
        if {$default eq "" && ![dict exists $values $option]} {
            error "option $option is required\nusage: $usage"
        }
    }
    dict set values file [lindex $files 0]
    return $values
}

proc metrics::figure {name value {form %.4f}} {
    return [format "%s = $form" $name $value]
}

# Runs the main procedure and turns any error into a message and exit status 1.
proc metrics::run {tool main arguments} {
    if {[catch {$main $arguments} lines]} {
        puts stderr "$tool: error: $lines"
        exit 1
    }
    foreach line $lines {
        puts $line
    }
    exit 0
}
