# ==============================================================================
#  datasheet_plots.tcl  datasheet figures from S-parameter runs
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

namespace eval datasheet {
    variable usage "datasheet_plots.tcl --typical RAW --corner NAME=RAW\
        \[--corner NAME=RAW ...\] \[--sweep CSV\]\
        \[--glitch RAW --unsequenced RAW\] --run NAME --out DIR"

    variable states       64
    variable lsb          0.5
    variable rms_limit    0.6
    variable phase_limit  6.0
    variable match_limit  -10.0
    variable band         {1e9 3e9}
    variable phase_points {1e9 2e9 3e9}
    variable typical_name tt
    variable raw_view     "transistors, extracted core"
    variable model_view   "Verilog-A model"
    variable sweep_header "state,frequency_hz,attenuation_db,relative_phase_deg,s11_db,s22_db"
    variable glitch_change {31 32}
    variable glitch_span   {-10e-9 80e-9}
    variable width        800
    variable height       500
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

# The corner option repeats, which metrics::parse_command_line does not allow,
# so the typical and corner files are taken out first and the typical file is
# handed on as the one positional file.
proc datasheet::options {arguments} {
    variable usage
    set typical {}
    set corners {}
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word ni {--typical --corner}} {
            lappend rest $word
            continue
        }
        if {[llength $arguments] == 0} {
            error "option $word needs a value\nusage: $usage"
        }
        set arguments [lassign $arguments value]
        if {$word eq "--typical"} {
            lappend typical $value
        } else {
            lappend corners $value
        }
    }
    if {[llength $typical] != 1} {
        error "option --typical is required once\nusage: $usage"
    }
    if {[llength $corners] == 0} {
        error "option --corner is required\nusage: $usage"
    }

    set options [metrics::parse_command_line [concat $rest $typical] \
        {--out text "" --sweep text - --glitch text - --unsequenced text - --run text ""} $usage]
    if {[dict exists $options --glitch] != [dict exists $options --unsequenced]} {
        error "options --glitch and --unsequenced go together\nusage: $usage"
    }

    set pairs {}
    foreach corner $corners {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $corner -> name path]} {
            error "--corner expects NAME=RAW, got '$corner'\nusage: $usage"
        }
        if {[dict exists $pairs $name]} {
            error "corner $name given twice"
        }
        dict set pairs $name $path
    }
    dict set options corners $pairs
    return $options
}

# ------------------------------------------------------------------------------
#  S-parameter runs
# ------------------------------------------------------------------------------

# Frequencies and, per state, attenuation, S21, and S11 and S22 in dB.
proc datasheet::load_run {path} {
    variable states
    set plots [raw::load $path]
    if {[catch {
        set table [metrics::state_table $plots $states]
        set frequencies [metrics::common_frequencies [dict values $table]]
        set run [dict create frequencies $frequencies]
        for {set state 0} {$state < $states} {incr state} {
            set plot [dict get $table $state]
            set s21 [raw::complex $plot s_2_1]
            dict set run s21 $state $s21
            dict set run atten $state [lmap value $s21 {metrics::atten_db $value}]
            foreach vector {s_1_1 s_2_2} {
                dict set run $vector $state [lmap value [raw::complex $plot $vector] {
                    metrics::db20_clipped [metrics::magnitude $value]
                }]
            }
        }
    } message]} {
        error "$path: $message"
    }
    return $run
}

# RMS over states 1 and up of the relative attenuation less its nominal step.
proc datasheet::rms_error {run point} {
    variable states
    variable lsb
    set attens {}
    for {set state 0} {$state < $states} {incr state} {
        lappend attens [lindex [dict get $run atten $state] $point]
    }
    return [metrics::rms [metrics::step_errors $attens $lsb]]
}

# ------------------------------------------------------------------------------
#  Model sweep
# ------------------------------------------------------------------------------

# Origin text, frequencies and attenuation per state of a model sweep CSV.
proc datasheet::load_sweep {path} {
    variable states
    variable sweep_header
    if {![file isfile $path]} {
        error "sweep file not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set origin ""
    set columns 0
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {!$columns} {
            if {[string index $line 0] eq "#"} {
                if {$origin eq ""} {
                    set origin [string trim [string trimleft $line #]]
                }
            } elseif {$line eq $sweep_header} {
                set columns 1
            } else {
                error "$path line $number: column line '$sweep_header' expected"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 6} {
            error "$path line $number: six fields expected: $line"
        }
        lassign $fields state frequency atten
        if {![string is digit -strict $state] || [scan $state %d] >= $states} {
            error "$path line $number: bad state '$state'"
        }
        set state [scan $state %d]
        foreach field $fields label {state frequency_hz attenuation_db relative_phase_deg s11_db s22_db} {
            metrics::number $field "$path line $number: $label"
        }
        dict lappend rows $state [list [expr {double($frequency)}] [expr {double($atten)}]]
    }
    if {$origin eq ""} {
        error "$path: no '#' line saying where the figures come from"
    }
    if {!$columns} {
        error "$path: column line '$sweep_header' not found"
    }

    if {[catch {metrics::require_states $rows $states} message]} {
        error "$path: $message"
    }
    set frequencies [lsort -real [lmap row [dict get $rows 0] {lindex $row 0}]]
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "$path: state 0 repeats a frequency"
    }
    set sweep [dict create origin $origin frequencies $frequencies]
    for {set state 0} {$state < $states} {incr state} {
        set row_list [lsort -real -index 0 [dict get $rows $state]]
        if {[lmap row $row_list {lindex $row 0}] ne $frequencies} {
            error "$path: state $state has another frequency list than state 0"
        }
        dict set sweep atten $state $row_list
    }
    return $sweep
}

# ------------------------------------------------------------------------------
#  gnuplot
# ------------------------------------------------------------------------------

proc datasheet::gnuplot_terminal {} {
    variable width
    variable height
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot not found (install gnuplot-nox)"
    }
    if {[catch {exec gnuplot -e {print GPVAL_TERMINALS} </dev/null 2>@1} terminals]} {
        error "gnuplot does not start: $terminals"
    }
    if {"pngcairo" in $terminals} {
        return "set terminal pngcairo size $width,$height font 'DejaVu Sans,10' linewidth 1.2"
    }
    if {"png" ni $terminals} {
        error "gnuplot has neither the pngcairo nor the png terminal"
    }
    puts stderr "datasheet_plots.tcl: gnuplot lacks pngcairo, falling back to the png terminal"
    return "set terminal png size $width,$height"
}

# Single-quoted gnuplot string, taken as it stands.
proc datasheet::literal {text} {
    return "'[string map {' ''} $text]'"
}

# Double-quoted gnuplot string, lines joined with \n.
proc datasheet::quoted {lines} {
    set parts [lmap line $lines {string map {\\ \\\\ \" \\\"} $line}]
    return "\"[join $parts {\n}]\""
}

# Breaks text at spaces into lines of at most width characters.
proc datasheet::wrap {text {width 100}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Writes name.gp and runs it, which must leave a PNG at target.
proc datasheet::render {scratch terminal name target title body} {
    set script [file join $scratch $name.gp]
    set log [file join $scratch $name.log]
    file delete $target
    set text "$terminal\n"
    append text "set encoding utf8\n"
    append text "set output [datasheet::literal $target]\n"
    append text "set title [datasheet::quoted $title] noenhanced\n"
    append text "set key noenhanced\n"
    append text "set grid back lt 1 lc rgb '#dcdcdc' lw 0.8\n"
    set type 1
    foreach colour {#0072b2 #d55e00 #009e73 #cc79a7 #e69f00 #56b4e9} {
        append text "set linetype $type lc rgb '$colour'\n"
        incr type
    }
    append text $body
    datasheet::write_file $script $text

    if {[catch {exec gnuplot $script </dev/null >$log 2>@1} message]} {
        set channel [open $log r]
        set output [string trim [read $channel]]
        close $channel
        file delete $target
        error "gnuplot failed on $script: $message\n$output"
    }
    if {![file isfile $target] || [file size $target] == 0} {
        error "gnuplot left no PNG at $target (script $script)"
    }
    set channel [open $target rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "gnuplot output is not a PNG: $target"
    }
    return $target
}

# Body of a figure: axis labels and ranges, further settings, one plot
# command over the curves.
proc datasheet::template {xlabel ylabel xrange yrange settings curves} {
    set text "\nset xlabel [datasheet::literal $xlabel]\n"
    append text "set ylabel [datasheet::literal $ylabel]\n"
    append text "set xrange \[$xrange\]\n"
    append text "set yrange \[$yrange\]\n"
    foreach line $settings {
        append text "$line\n"
    }
    append text "plot [join $curves ", \\\n     "]\n"
    return $text
}

# A curve with points for each data column from the second on, titled in turn
proc datasheet::column_curves {file titles size} {
    set curves {}
    set column 2
    foreach title $titles {
        lappend curves "[datasheet::literal $file] using 1:$column\
            with linespoints pt 7 ps $size title [datasheet::literal $title]"
        incr column
    }
    return $curves
}

# Dashed black line at a limit, with no key entry when the title is empty
proc datasheet::limit_line {value {title ""}} {
    set key [expr {$title eq "" ? "notitle" : "title [datasheet::literal $title]"}]
    return "$value with lines dt 2 lw 1.5 lc 'black' $key"
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

# Every state is drawn as a thin black curve, because cairo anti-aliasing of
# 64 curves in colour makes a PNG of well over 100 kB. Every eighth state is
# named at the right-hand end instead of in a colour box.
proc datasheet::state_curves {file curves} {
    variable states
    set data ""
    set ends {}
    for {set state 0} {$state < $states} {incr state} {
        foreach row [dict get $curves $state] {
            lassign $row frequency atten
            append data [format "%.6f %.5f\n" [expr {$frequency / 1e9}] $atten]
        }
        append data "\n"
        lappend ends $atten
    }
    datasheet::write_file $file $data

    set settings {"set rmargin 7" "set ytics nomirror" "unset key"}
    lappend settings "set label 1 'State' at graph 1, graph 1 offset 0.8,0.9 left font ',9'"
    set tag 10
    foreach state {0 8 16 24 32 40 48 56 63} {
        lappend settings [format "set label %d '%d' at graph 1, first %.4f offset 0.8,0 left font ',9'" \
            $tag $state [lindex $ends $state]]
        incr tag
    }
    set curve "[datasheet::literal $file] using 1:2 with lines lc rgb 'black' lw 0.8 notitle"
    return [list $settings $curve]
}

proc datasheet::attenuation {scratch terminal target run caption} {
    variable states
    set curves [dict create]
    for {set state 0} {$state < $states} {incr state} {
        dict set curves $state [lmap frequency [dict get $run frequencies] \
            atten [dict get $run atten $state] {list $frequency $atten}]
    }
    lassign [datasheet::state_curves [file join $scratch attenuation.dat] $curves] settings curve
    set body [datasheet::template "Frequency (GHz)" "Attenuation (dB)" 1:3 0:* \
        [linsert $settings 0 "set ytics 4"] [list $curve]]
    datasheet::render $scratch $terminal attenuation $target \
        [list "Attenuation of all 64 states" $caption] $body
}

proc datasheet::error_figure {scratch terminal target runs caption} {
    variable rms_limit
    set names [dict keys $runs]
    set data "# frequency_ghz [join $names { }]\n"
    set frequencies [dict get [lindex [dict values $runs] 0] frequencies]
    dict for {name run} $runs {
        set other [dict get $run frequencies]
        if {[llength $other] != [llength $frequencies]} {
            error "corner $name has another frequency list than [lindex $names 0]"
        }
        foreach a $frequencies b $other {
            if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
                error "corner $name has another frequency list than [lindex $names 0]"
            }
        }
    }
    set peak 0.0
    set point 0
    foreach frequency $frequencies {
        append data [format %.6f [expr {$frequency / 1e9}]]
        dict for {name run} $runs {
            set error [datasheet::rms_error $run $point]
            set peak [expr {max($peak, $error)}]
            append data [format " %.5f" $error]
        }
        append data "\n"
        incr point
    }
    set file [file join $scratch error.dat]
    datasheet::write_file $file $data

    set curves [datasheet::column_curves $file $names 0.6]
    set limit [format %g $rms_limit]
    lappend curves [datasheet::limit_line $limit "limit $limit dB"]
    set top [expr {max(1.25 * $rms_limit, 1.1 * $peak)}]
    set body [datasheet::template "Frequency (GHz)" "RMS attenuation error (dB)" 1:3 0:$top \
        {"set key outside right top vertical"} $curves]
    datasheet::render $scratch $terminal error $target \
        [list "RMS attenuation error over states 1 to 63" $caption] $body
}

proc datasheet::phase {scratch terminal target run caption} {
    variable states
    variable phase_points
    variable phase_limit
    set frequencies [dict get $run frequencies]
    set points [lmap frequency $phase_points {metrics::point_of $frequencies $frequency}]
    set s21_0 [dict get $run s21 0]

    set data ""
    set peak $phase_limit
    for {set state 0} {$state < $states} {incr state} {
        append data $state
        foreach point $points {
            set phase [metrics::relative_phase_deg [lindex [dict get $run s21 $state] $point] \
                [lindex $s21_0 $point]]
            set peak [expr {max($peak, abs($phase))}]
            append data [format " %.4f" $phase]
        }
        append data "\n"
    }
    set file [file join $scratch phase.dat]
    datasheet::write_file $file $data

    set titles [lmap frequency $phase_points {format "%g GHz" [expr {$frequency / 1e9}]}]
    set curves [datasheet::column_curves $file $titles 0.5]
    set limit [format %g $phase_limit]
    lappend curves [datasheet::limit_line $limit "limit +/-$limit deg"]
    lappend curves [datasheet::limit_line -$limit]
    set span [format %.2f [expr {1.25 * $peak}]]
    set body [datasheet::template "State" "Added phase (deg)" 0:63 -$span:$span \
        {"set xtics 8" "set key outside right top vertical"} $curves]
    datasheet::render $scratch $terminal phase $target \
        [list "Added phase relative to state 0" $caption] $body
}

proc datasheet::match {scratch terminal target run caption} {
    variable states
    variable match_limit
    set data "# frequency_ghz worst_s11_db worst_s22_db\n"
    set top $match_limit
    set point 0
    foreach frequency [dict get $run frequencies] {
        append data [format %.6f [expr {$frequency / 1e9}]]
        foreach vector {s_1_1 s_2_2} {
            set levels {}
            for {set state 0} {$state < $states} {incr state} {
                lappend levels [lindex [dict get $run $vector $state] $point]
            }
            set worst [metrics::max_of $levels]
            set top [expr {max($top, $worst)}]
            append data [format " %.4f" $worst]
        }
        append data "\n"
        incr point
    }
    set file [file join $scratch match.dat]
    datasheet::write_file $file $data

    set quoted [datasheet::literal $file]
    set limit [format %g $match_limit]
    set curves [list "$quoted using 1:2 with linespoints pt 7 ps 0.6 title 'worst |S11|'" \
        "$quoted using 1:3 with linespoints pt 5 ps 0.6 title 'worst |S22|'" \
        [datasheet::limit_line $limit "limit $limit dB"]]
    set body [datasheet::template "Frequency (GHz)" "Worst |S11| and |S22| over 64 states (dB)" \
        1:3 *:[expr {ceil($top) + 2.0}] {"set key outside right top vertical"} $curves]
    datasheet::render $scratch $terminal match $target \
        [list "Input and output match, worst state" $caption] $body
}

proc datasheet::model_sweep {scratch terminal target sweep} {
    variable band
    variable model_view
    set origin [dict get $sweep origin]
    if {[string first $model_view $origin] < 0} {
        set origin "$model_view, $origin"
    }
    lassign $band low high
    set low [expr {$low / 1e9}]
    set high [expr {$high / 1e9}]
    set frequencies [dict get $sweep frequencies]
    set start [expr {[metrics::min_of $frequencies] / 1e9}]
    set stop [expr {[metrics::max_of $frequencies] / 1e9}]
    lassign [datasheet::state_curves [file join $scratch model_sweep.dat] [dict get $sweep atten]] \
        settings curve
    set band_lines [list "set ytics 4" \
        "set arrow 1 from $low, graph 0 to $low, graph 1 nohead dt 2 lc 'black'" \
        "set arrow 2 from $high, graph 0 to $high, graph 1 nohead dt 2 lc 'black'" \
        "set label 2 'fitted band' at ($low + $high) / 2.0, graph 0.95 center front"]
    set body [datasheet::template "Frequency (GHz)" "Attenuation (dB)" $start:$stop 0:* \
        [concat $band_lines $settings] [list $curve]]
    datasheet::render $scratch $terminal model_sweep $target \
        [concat [list "Attenuation of all 64 states, $model_view"] [datasheet::wrap $origin]] $body
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc datasheet::scratch_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base datasheet_plots_[pid]_[clock clicks]]
    file mkdir $folder
    return $folder
}

# Carrier envelope of one change in dB, from a glitch deck's raw file with
# both chains, as a list of {ns dB} from the rising edge of LE.
proc datasheet::glitch_envelope {path} {
    variable glitch_change
    variable glitch_span
    set plot [lindex [raw::load $path] 0]
    set times [raw::real $plot time]
    lassign [metrics::opposite_halves [raw::real $plot v(out)] [raw::real $plot v(out_opposite)]] carrier
    set rise ""
    foreach change [metrics::glitch_changes $plot] {
        if {[lrange $change 0 1] eq $glitch_change} {
            set rise [lindex $change 2]
            break
        }
    }
    if {$rise eq ""} {
        error "$path holds no change [join $glitch_change { to }]"
    }
    lassign $glitch_span before after
    set points [metrics::sliding_envelope $times $carrier 2e9 [expr {$rise + $before}] \
        [expr {$rise + $after}] 4]
    return [lmap point $points {
        lassign $point time amplitude
        list [expr {($time - $rise) * 1e9}] [metrics::db20 [expr {$amplitude / 0.1}]]
    }]
}

# Envelope of the 31 to 32 change, sequenced by atten_ctrl and with every
# pin at once
proc datasheet::glitch_figure {scratch terminal target sequenced unsequenced caption} {
    set data "# ns sequenced_db unsequenced_db\n"
    foreach first [datasheet::glitch_envelope $sequenced] second [datasheet::glitch_envelope $unsequenced] {
        if {$first eq "" || $second eq ""} {
            error "the two glitch runs hold different time spans"
        }
        append data [format "%.4f %.4f %.4f\n" [lindex $first 0] [lindex $first 1] [lindex $second 1]]
    }
    set file [file join $scratch glitch.dat]
    datasheet::write_file $file $data

    set quoted [datasheet::literal $file]
    set curves [list "$quoted using 1:2 with lines lw 1.5 title 'sequenced by atten_ctrl'" \
        "$quoted using 1:3 with lines lw 1.5 title 'every pin at once'"]
    set body [datasheet::template "Time from the rising edge of LE (ns)" "Gain from the 50 ohm source (dB)" \
        -10:80 -40:-10 {"set key inside right center vertical" "set arrow from 50, graph 0 to 50, graph 1 nohead dt 3 lc 'black'"} $curves]
    datasheet::render $scratch $terminal glitch $target \
        [list "Output envelope at 2 GHz, state 31 to 32 (LE falls at 50 ns)" $caption] $body
}

proc datasheet::figures {scratch terminal out typical runs sweep glitch run} {
    variable raw_view
    variable typical_name
    set raw_caption "$raw_view, corner $typical_name"
    set corner_caption "$raw_view, corners [join [dict keys $runs] {, }]"
    append raw_caption ", run $run"
    append corner_caption ", run $run"

    set written {}
    lappend written [datasheet::attenuation $scratch $terminal \
        [file join $out attenuation.png] $typical $raw_caption]
    lappend written [datasheet::error_figure $scratch $terminal \
        [file join $out error.png] $runs $corner_caption]
    lappend written [datasheet::phase $scratch $terminal \
        [file join $out phase.png] $typical $raw_caption]
    lappend written [datasheet::match $scratch $terminal \
        [file join $out match.png] $typical $raw_caption]
    if {$sweep ne ""} {
        lappend written [datasheet::model_sweep $scratch $terminal \
            [file join $out model_sweep.png] $sweep]
    }
    if {$glitch ne ""} {
        lappend written [datasheet::glitch_figure $scratch $terminal [file join $out glitch.png] \
            {*}$glitch "$raw_view, atten_ctrl from its routed netlist, corner $typical_name, run $run"]
    }
    return $written
}

proc main {arguments} {
    set options [datasheet::options $arguments]
    set terminal [datasheet::gnuplot_terminal]

    # inputs
    set typical [datasheet::load_run [dict get $options file]]
    set runs [dict create]
    dict for {name path} [dict get $options corners] {
        dict set runs $name [datasheet::load_run $path]
    }
    set sweep ""
    if {[dict exists $options --sweep]} {
        set sweep [datasheet::load_sweep [dict get $options --sweep]]
    }

    set glitch ""
    if {[dict exists $options --glitch]} {
        set glitch [list [dict get $options --glitch] [dict get $options --unsequenced]]
    }

    set out [dict get $options --out]
    file mkdir $out

    # On a failure the scratch folder is kept and named in the message,
    # because its data, scripts and gnuplot logs are needed to find the cause.
    set scratch [datasheet::scratch_folder]
    try {
        set written [datasheet::figures $scratch $terminal $out $typical $runs $sweep $glitch \
            [dict get $options --run]]
    } on error {message} {
        error "$message\n(data and gnuplot scripts kept in $scratch)"
    }
    file delete -force $scratch
    return $written
}

metrics::run datasheet_plots.tcl main $argv
