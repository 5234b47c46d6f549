# ==============================================================================
#  centre.tcl  pad centring over many cases from a linear model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]
source [file join $here lib decks.tcl]
source [file join $here lib knobs.tcl]
source [file join $here lib centre.tcl]

namespace eval tool {
    variable usage {centre.tcl model|solve|verify|all --out DIR [options] [RUN ...]
  model   --knobs FILE --out DIR [--jobs N] [--points N] [--solver sparse|deck]
          [--bench NAME] RUN ...
  solve   --out DIR [--primary A,B] [--primary-match DB] [--match DB]
          [--primary-weight W] [--hold MARGIN] [--reach STEPS] [--rms-target DB]
          [--phase-target DEG] [--lsb DB] [--start STEPS] [--halvings N] [--budget N]
  verify  --knobs FILE --out DIR [--jobs N] [--bench NAME] RUN ...
  all     every option of the three, RUN ...
A RUN is a run folder (with run.sp and its raw file) or a signoff output
folder, whose spec/BENCH/* are taken.}

    # option, kind, default
    variable options {
        --knobs          text   ""
        --out            text   ""
        --jobs           count  2
        --points         count  5
        --solver         text   sparse
        --bench          text   sparams
        --primary        text   ""
        --primary-match  number -12
        --match          number -10
        --primary-weight number 1
        --hold           text   ""
        --reach          text   ""
        --rms-target     number 0.5
        --phase-target   number 5
        --lsb            number 0.5
        --start          number 4
        --halvings       count  8
        --budget         count  20000
    }
    variable stages {model solve verify all}
}

# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

proc tool::parse {arguments} {
    variable options
    variable usage
    variable stages
    if {[llength $arguments] == 0 || [lindex $arguments 0] ni $stages} {
        error "stage expected\nusage: $usage"
    }
    set arguments [lassign $arguments stage]
    set values [dict create stage $stage runs {}]
    set kinds [dict create]
    foreach {option kind default} $options {
        dict set kinds $option $kind
        dict set values $option $default
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![string match --* $word]} {
            dict lappend values runs $word
            continue
        }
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
    }
    if {[dict get $values --out] eq ""} {
        error "option --out is required\nusage: $usage"
    }
    if {$stage in {model verify all} && [dict get $values --knobs] eq ""} {
        error "option --knobs is required for $stage\nusage: $usage"
    }
    if {$stage in {model verify all} && [llength [dict get $values runs]] == 0} {
        error "no run folders given\nusage: $usage"
    }
    if {$stage ni {model verify all} && [llength [dict get $values runs]] > 0} {
        error "the $stage stage takes no run folders"
    }
    if {[dict get $values --solver] ni {sparse deck}} {
        error "--solver must be sparse or deck"
    }
    if {[dict get $values --points] < 2} {
        error "--points must be at least 2"
    }
    if {[dict get $values --hold] ne ""} {
        dict set values --hold [metrics::number [dict get $values --hold] --hold]
    }
    if {[dict get $values --reach] ne ""} {
        dict set values --reach [metrics::number [dict get $values --reach] --reach]
        if {!([dict get $values --reach] > 0.0)} {
            error "--reach must be positive"
        }
    }
    foreach option {--rms-target --phase-target --lsb --start --primary-weight} {
        if {!([dict get $values $option] > 0.0)} {
            error "$option must be positive"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
#  Data files
# ------------------------------------------------------------------------------

proc tool::save {path data} {
    centre::write $path "$data\n"
}

proc tool::load {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set data [centre::slurp $path]
    if {[catch {dict size $data}]} {
        error "$what is damaged: $path"
    }
    return $data
}

# ------------------------------------------------------------------------------
#  Printing
# ------------------------------------------------------------------------------

proc tool::say {text} {
    variable report
    puts $text
    flush stdout
    if {[info exists report]} {
        puts $report $text
        flush $report
    }
}

proc tool::clock_start {} {
    return [list [clock milliseconds] {*}[centre::cpu]]
}

proc tool::clock_stop {label started} {
    lassign $started wall own children
    lassign [centre::cpu] own_now children_now
    tool::say [format "%s: wall %.0f s, CPU %.1f s (ngspice %.1f s, tool %.1f s)" $label \
        [expr {([clock milliseconds] - $wall) / 1000.0}] \
        [expr {$own_now - $own + $children_now - $children}] \
        [expr {$children_now - $children}] [expr {$own_now - $own}]]
}

proc tool::figure_row {name figures {extra ""}} {
    return [format "  %-18s %7.4f %5.2f %7.3f %8.3f %8.3f%s" $name \
        [dict get $figures rms_error_db] [dict get $figures rms_error_freq_ghz] \
        [dict get $figures phase_error_deg] [dict get $figures s11_db] \
        [dict get $figures s22_db] $extra]
}

proc tool::figure_header {{extra ""}} {
    return [format "  %-18s %7s %5s %7s %8s %8s%s" case "rms dB" GHz "ph deg" "S11 dB" "S22 dB" $extra]
}

proc tool::grid_text {frequencies} {
    return [join [lmap frequency $frequencies {format %g [expr {$frequency / 1e9}]}] ", "]
}

# ------------------------------------------------------------------------------
#  Model stage
# ------------------------------------------------------------------------------

proc tool::model {values} {
    set knobs [knobs::read_file [dict get $values --knobs]]
    set cases [centre::run_folders [dict get $values runs] [dict get $values --bench]]
    set out [file normalize [dict get $values --out]]
    set points [dict get $values --points]
    set lsb [dict get $values --lsb]

    foreach reserved {base deck} {
        if {[dict exists $knobs $reserved]} {
            error "a knob cannot be named $reserved, the name of a baseline run"
        }
    }

    # baseline values, equal in every case
    set baseline [dict create]
    dict for {name folder} $cases {
        set texts [dict create]
        dict for {knob settings} $knobs {
            set file [dict get $settings file]
            if {![dict exists $texts $file]} {
                set path [file join $folder $file]
                if {![file isfile $path]} {
                    error "knob $knob: $file not found in $folder"
                }
                dict set texts $file [centre::slurp $path]
            }
            set value [knobs::value $knob $settings [dict get $texts $file]]
            if {![dict exists $baseline $knob]} {
                dict set baseline $knob $value
            } elseif {abs($value - [dict get $baseline $knob]) > 1e-9 * abs($value)} {
                error "knob $knob is [dict get $baseline $knob] in one case and $value in $name"
            }
        }
    }

    # knobs of the model, each perturbed by its step as written
    set model [dict create frequencies {} knobs {} cases {}]
    dict for {knob settings} $knobs {
        set base [dict get $baseline $knob]
        lassign [dict get $settings range] low high
        if {$base < $low || $base > $high} {
            error "knob $knob: baseline $base lies outside its range $low to $high"
        }
        set written [knobs::number [knobs::format_number [expr {$base + [dict get $settings step]}]]]
        dict set model knobs $knob [dict merge $settings [dict create base $base \
            perturbed $written step [expr {$written - $base}] \
            low [expr {$low - $base}] high [expr {$high - $base}]]]
    }

    # signoff's own results on the full grid
    set full [dict create]
    dict for {name folder} $cases {
        dict set full $name [centre::load_sparams [file join $folder [centre::raw_name $folder]]]
    }

    # copies on the reduced grid: the unedited baseline and one per knob, and
    # where the solver is changed the unedited deck as signoff ran it
    set runs {}
    set resolved 0
    dict for {name folder} $cases {
        set copies [concat base [dict keys $knobs]]
        lassign [centre::set_solver [centre::slurp [file join $folder run.sp]]] text changed
        if {$changed && [dict get $values --solver] eq "sparse"} {
            set resolved 1
            lappend copies deck
        }
        foreach copy $copies {
            set target [file join $out runs $name $copy]
            centre::copy_run $folder $target
            set deck [file join $target run.sp]
            set text [centre::set_points [centre::slurp $deck] $points]
            if {$copy ne "deck" && [dict get $values --solver] eq "sparse"} {
                lassign [centre::set_solver $text] text
            }
            centre::write $deck $text
            if {$copy ni {base deck}} {
                knobs::apply $knobs $target [dict create $copy [dict get $model knobs $copy perturbed]]
            }
            lappend runs $target
        }
    }

    set deck [centre::slurp [file join [lindex [dict values $cases] 0] run.sp]]
    set sweep [string trim [lsearch -inline -regexp [split $deck \n] {^\s*sp\s}]]
    tool::say "Baseline and perturbation runs: [dict size $cases] cases,\
        [dict size $knobs] knobs, [llength $runs] runs, [dict get $values --jobs] at a time,\
        on a reduced grid (sp lin $points in place of the deck's '$sweep')"
    if {$resolved} {
        tool::say "The baseline and perturbation runs use the sparse solver in place of KLU,\
            and an unedited copy of each deck is rerun as signoff ran it."
    }
    set started [tool::clock_start]
    centre::run_all $runs [dict get $values --jobs]
    tool::clock_stop "Baseline and perturbation runs" $started

    # slopes
    dict for {name folder} $cases {
        set directory [file join $out runs $name]
        set raw [centre::raw_name $folder]
        set base [centre::load_sparams [file join $directory base $raw]]
        set frequencies [dict get $base frequencies]
        if {[dict get $model frequencies] eq ""} {
            dict set model frequencies $frequencies
        } elseif {[dict get $model frequencies] ne $frequencies} {
            error "case $name ran on other frequencies than the first case"
        }
        set reference $base
        set solver 0.0
        if {[file isdirectory [file join $directory deck]]} {
            set reference [centre::load_sparams [file join $directory deck $raw]]
            set solver [centre::largest_difference $base $reference]
        }
        set rerun [centre::largest_difference $reference \
            [centre::pick_points [dict get $full $name] $frequencies]]
        if {$rerun > $centre::rerun_limit} {
            error "case $name: the unedited copy differs from its source by $rerun in S"
        }
        set case [dict create folder $folder base $base rerun $rerun solver $solver \
            full [centre::figures [dict get $full $name] $lsb] slopes {}]
        dict for {knob settings} $knobs {
            set perturbed [centre::load_sparams [file join $directory $knob $raw]]
            if {[dict get $perturbed frequencies] ne $frequencies} {
                error "case $name: knob $knob ran on other frequencies"
            }
            foreach quantity {s21 s11 s22} {
                dict set case slopes $knob $quantity [centre::slope [dict get $base $quantity] \
                    [dict get $perturbed $quantity] [dict get $model knobs $knob step]]
            }
        }
        dict set model cases $name $case
    }
    tool::save [file join $out model.tcl] $model

    tool::say "\nBaseline of signoff's runs on their own grid"
    tool::say [tool::figure_header]
    dict for {name case} [dict get $model cases] {
        tool::say [tool::figure_row $name [dict get $case full]]
    }
    tool::say "\nBaseline of the model at [tool::grid_text [dict get $model frequencies]] GHz,\
        with the largest difference in S of the unedited deck from signoff's run\
        and of the model's solver from the deck's"
    tool::say [tool::figure_header [format "  %7s  %7s" rerun solver]]
    dict for {name case} [dict get $model cases] {
        tool::say [tool::figure_row $name [centre::figures [dict get $case base] $lsb] \
            [format "  %7.1e  %7.1e" [dict get $case rerun] [dict get $case solver]]]
    }
    return $model
}

# ------------------------------------------------------------------------------
#  Solve stage
# ------------------------------------------------------------------------------

proc tool::settings {values model} {
    set names [dict keys [dict get $model cases]]
    set primary [lsearch -all -inline -not [split [dict get $values --primary] ,] ""]
    foreach name $primary {
        if {$name ni $names} {
            error "primary case $name is not in the model (cases: [join $names {, }])"
        }
    }
    set settings [dict create lsb [dict get $values --lsb] \
        rms_target [dict get $values --rms-target] phase_target [dict get $values --phase-target] \
        primary $primary hold [dict get $values --hold] reach [dict get $values --reach] \
        start [dict get $values --start] \
        halvings [dict get $values --halvings] budget [dict get $values --budget] \
        weights {} limits {}]
    foreach name $names {
        if {$name in $primary} {
            dict set settings weights $name [dict get $values --primary-weight]
            dict set settings limits $name [dict get $values --primary-match]
        } else {
            dict set settings weights $name 1.0
            dict set settings limits $name [dict get $values --match]
        }
    }
    return $settings
}

proc tool::solve {values} {
    set out [file normalize [dict get $values --out]]
    set model [tool::load [file join $out model.tcl] "model"]
    set settings [tool::settings $values $model]
    set lsb [dict get $settings lsb]

    set primary [dict get $settings primary]
    if {[dict get $settings hold] ne ""} {
        set how "[join $primary {, }] held first, then every case with them kept within\
            [dict get $settings hold] of their own best"
    } elseif {[llength $primary] > 0} {
        set how "every case together, [join $primary {, }] weighted\
            [dict get $values --primary-weight]"
    } else {
        set how "every case together"
    }
    if {[dict get $settings reach] ne ""} {
        append how ", every knob within [dict get $settings reach] steps of its baseline"
    }
    tool::say "\nSolve on the linear model at [tool::grid_text [dict get $model frequencies]] GHz:\
        worst of max(rms error / [dict get $settings rms_target] dB,\
        added phase / [dict get $settings phase_target] deg), $how"

    set started [tool::clock_start]
    set result [centre::solve $model $settings]
    tool::clock_stop "Solve" $started
    foreach stage [dict get $result stages] {
        lassign $stage label worst used
        tool::say [format "  stage %-8s worst %.4f after %d points" $label $worst $used]
    }
    dict for {name limit} [dict get $result limits] {
        if {$limit > [dict get $settings limits $name] + 1e-12} {
            tool::say [format "  %s misses its match limit at the start, held at %.3f dB" $name $limit]
        }
    }

    # knob values
    set changes [dict get $result changes]
    set values_out [dict create]
    tool::say "\nSuggested values"
    tool::say [format "  %-12s %12s %12s %12s %7s  %s" knob baseline suggested change steps "sheet or layout value"]
    dict for {knob settings_knob} [dict get $model knobs] {
        set base [dict get $settings_knob base]
        set change [dict get $changes $knob]
        set value [knobs::number [knobs::format_number [expr {$base + $change}]]]
        dict set values_out $knob $value
        tool::say [format "  %-12s %12s %12s %12s %7.2f  %s" $knob [knobs::format_number $base] \
            [knobs::format_number $value] [knobs::format_number $change] \
            [expr {$change / [dict get $settings_knob step]}] [dict get $settings_knob maps]]
    }

    # predicted figures
    set predicted [dict create]
    tool::say "\nPredicted figures at [tool::grid_text [dict get $model frequencies]] GHz,\
        baseline beside"
    tool::say [tool::figure_header [format "  %6s %6s   %7s %7s" cost base "rms" "ph"]]
    dict for {name case} [dict get $model cases] {
        set figures [centre::figures [centre::predict $case $changes] $lsb]
        set before [centre::figures [dict get $case base] $lsb]
        dict set predicted $name $figures
        lassign [centre::judge $figures $settings $name] cost
        lassign [centre::judge $before $settings $name] cost_before
        tool::say [tool::figure_row $name $figures [format "  %6.3f %6.3f   %7.4f %7.3f" $cost \
            $cost_before [dict get $before rms_error_db] [dict get $before phase_error_deg]]]
    }
    set baseline [dict create]
    dict for {knob settings_knob} [dict get $model knobs] {
        dict set baseline $knob [dict get $settings_knob base]
    }
    tool::save [file join $out solution.tcl] [dict create values $values_out changes $changes \
        baseline $baseline \
        predicted $predicted frequencies [dict get $model frequencies] \
        stages [dict get $result stages] evaluations [dict get $result evaluations]]
    return $result
}

# ------------------------------------------------------------------------------
#  Verify stage
# ------------------------------------------------------------------------------

proc tool::verify {values} {
    set out [file normalize [dict get $values --out]]
    set knobs [knobs::read_file [dict get $values --knobs]]
    set solution [tool::load [file join $out solution.tcl] "solution"]
    set cases [centre::run_folders [dict get $values runs] [dict get $values --bench]]
    set lsb [dict get $values --lsb]
    set suggested [dict get $solution values]
    dict for {knob settings} $knobs {
        if {![dict exists $suggested $knob]} {
            error "the solution gives no value for knob $knob"
        }
    }
    dict for {knob value} $suggested {
        if {![dict exists $knobs $knob]} {
            error "knob $knob of the solution is not in [dict get $values --knobs]"
        }
    }

    set runs {}
    dict for {name folder} $cases {
        dict for {knob settings} $knobs {
            set text [centre::slurp [file join $folder [dict get $settings file]]]
            set value [knobs::value $knob $settings $text]
            set base [dict get $solution baseline $knob]
            if {abs($value - $base) > 1e-9 * abs($base)} {
                error "knob $knob is $value in $name, but the model was made at $base"
            }
        }
        set target [file join $out verify $name]
        centre::copy_run $folder $target
        knobs::apply $knobs $target $suggested
        lappend runs $target
    }
    tool::say "\nVerify runs: [llength $runs] runs on the decks' own grid,\
        [dict get $values --jobs] at a time"
    set started [tool::clock_start]
    centre::run_all $runs [dict get $values --jobs]
    tool::clock_stop "Verify runs" $started

    set frequencies [dict get $solution frequencies]
    tool::say "\nSimulated figures on the full grid, then predicted beside simulated at\
        [tool::grid_text $frequencies] GHz"
    tool::say [tool::figure_header]
    set simulated [dict create]
    dict for {name folder} $cases {
        set vectors [centre::load_sparams [file join $out verify $name [centre::raw_name $folder]]]
        dict set simulated $name $vectors
        tool::say [tool::figure_row $name [centre::figures $vectors $lsb]]
    }
    tool::say [format "  %-18s %17s %17s %19s %19s" "" "rms dB" "ph deg" "S11 dB" "S22 dB"]
    tool::say [format "  %-18s%s" case [string repeat [format " %9s %9s" predicted simulated] 4]]
    dict for {name vectors} $simulated {
        set figures [centre::figures [centre::pick_points $vectors $frequencies] $lsb]
        set row [format "  %-18s" $name]
        foreach key {rms_error_db phase_error_deg s11_db s22_db} form {%.4f %.3f %.3f %.3f} {
            set guess -
            if {[dict exists $solution predicted $name]} {
                set guess [format $form [dict get $solution predicted $name $key]]
            }
            append row [format " %9s %9s" $guess [format $form [dict get $figures $key]]]
        }
        tool::say $row
    }
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc tool::main {arguments} {
    variable report
    set values [tool::parse $arguments]
    set out [file normalize [dict get $values --out]]
    file mkdir $out
    set stage [dict get $values stage]
    set report [open [file join $out $stage.report] w]
    set started [tool::clock_start]
    switch -- $stage {
        model  { tool::model $values }
        solve  { tool::solve $values }
        verify { tool::verify $values }
        all {
            tool::model $values
            tool::solve $values
            tool::verify $values
        }
    }
    tool::clock_stop "\nTotal" $started
    close $report
    unset report
}

if {[catch {tool::main $argv} message]} {
    puts stderr "centre.tcl: error: $message"
    exit 1
}
exit 0
