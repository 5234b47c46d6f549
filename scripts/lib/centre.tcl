# ==============================================================================
#  centre.tcl  linear centring model of the pads over many cases
# ==============================================================================

namespace eval centre {
    # runner state
    variable queue   {}
    variable active  0
    variable failed  {}
    variable settled 0

    # A run whose rerun of the unedited copy strays further than this from
    # its source raw file does not run as signoff ran it.
    variable rerun_limit 1e-6

    # ties in the search
    variable tolerance 1e-9
}

# ------------------------------------------------------------------------------
#  CPU time
# ------------------------------------------------------------------------------

# CPU seconds of this process and of its children that have been waited for,
# as {own children}, from /proc.
proc centre::cpu {} {
    variable ticks
    if {![info exists ticks]} {
        set ticks [exec getconf CLK_TCK]
    }
    set channel [open /proc/[pid]/stat r]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    lassign [lrange $fields 11 14] user system child_user child_system
    return [list [expr {double($user + $system) / $ticks}] \
        [expr {double($child_user + $child_system) / $ticks}]]
}

# ------------------------------------------------------------------------------
#  Run folders
# ------------------------------------------------------------------------------

# Run folders of the arguments: a folder with run.sp is one run, and a
# signoff output folder gives every run of spec/BENCH. Returns an ordered
# dict of case name and folder.
proc centre::run_folders {arguments bench} {
    set folders {}
    foreach argument $arguments {
        if {![file isdirectory $argument]} {
            error "run folder not found: $argument"
        }
        if {[file isfile [file join $argument run.sp]]} {
            lappend folders [file normalize $argument]
            continue
        }
        set spec [file join $argument spec $bench]
        if {![file isdirectory $spec]} {
            error "$argument holds neither run.sp nor spec/$bench"
        }
        set runs [lsort [glob -nocomplain -type d -directory $spec *]]
        if {[llength $runs] == 0} {
            error "$spec holds no run folders"
        }
        foreach run $runs {
            if {![file isfile [file join $run run.sp]]} {
                error "run folder without run.sp: $run"
            }
            lappend folders [file normalize $run]
        }
    }
    if {[llength $folders] == 0} {
        error "no run folders given"
    }
    set cases [dict create]
    foreach folder $folders {
        set name [file tail $folder]
        if {[dict exists $cases $name]} {
            error "two run folders for case $name: [dict get $cases $name] and $folder"
        }
        dict set cases $name $folder
    }
    return $cases
}

# The one raw file of a run folder.
proc centre::raw_name {folder} {
    set raws [glob -nocomplain -tails -directory $folder *.raw]
    if {[llength $raws] != 1} {
        error "$folder holds [llength $raws] raw files, one expected"
    }
    return [lindex $raws 0]
}

proc centre::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of a run folder without its results, with signoff's ngspice settings.
proc centre::copy_run {source target} {
    file delete -force $target
    file mkdir $target
    foreach path [glob -nocomplain -type f -directory $source *] {
        set name [file tail $path]
        if {[string match *.raw $name] || [string match *.log $name] || [string match *.cmd $name]} {
            continue
        }
        file copy $path [file join $target $name]
    }
    decks::spiceinit $target
}

# Deck text with its one sp sweep set to points linear points over its span.
proc centre::set_points {text points} {
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*sp\s+(lin|dec|oct)\s+\S+\s+(\S+)\s+(\S+)\s*$} $line -> kind start stop]} {
            lappend found $index $start $stop
        }
        incr index
    }
    if {[llength $found] != 3} {
        error "the deck holds [expr {[llength $found] / 3}] sp sweeps, one expected"
    }
    lassign $found index start stop
    lset lines $index "sp lin $points $start $stop"
    return [join $lines \n]
}

# Deck text with KLU replaced by the sparse solver on its .option lines, as
# {text changed}. KLU leaves noise of about 1e-3 in S on the extracted chain,
# which swamps the difference of a perturbation run, so the model's runs use
# the sparse solver.
proc centre::set_solver {text} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s} $line]
                && [regsub -all -nocase {(\s)klu(?=\s|$)} $line {\1sparse} line]} {
            set changed 1
        }
        lappend lines $line
    }
    return [list [join $lines \n] $changed]
}

proc centre::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
#  Parallel runs
# ------------------------------------------------------------------------------

# Runs run.sp in every folder under plain ngspice, parallel at a time. A
# failed run stops the launch of further runs, and every failure is listed.
proc centre::run_all {folders parallel} {
    variable queue
    variable active
    variable failed
    set queue $folders
    set active 0
    set failed {}
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $parallel && [llength $queue] > 0 && [llength $failed] == 0} {
            set queue [lassign $queue folder]
            centre::Launch $folder
        }
        if {$active == 0} {
            break
        }
        vwait centre::settled
    }
    if {[llength $failed] > 0} {
        error "[llength $failed] runs failed:\n[join $failed \n]"
    }
}

proc centre::Launch {folder} {
    variable active
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "ngspice did not start in $folder: $channel"
    }
    set log [open [file join $folder run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list centre::Drain $channel $log $folder]
    incr active
}

proc centre::Drain {channel log folder} {
    variable active
    variable failed
    variable settled
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    close $log
    incr active -1
    set settled 1

    set path [file join $folder run.log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend failed "$folder: ngspice exited with status [lindex $code 2] (see $path)"
        } else {
            lappend failed "$folder: $message"
        }
        return
    }
    if {[regexp $decks::failures [centre::slurp $path] found]} {
        lappend failed "$folder: ngspice reported '[string trim $found]' (see $path)"
    }
}

# ------------------------------------------------------------------------------
#  S-parameters of a case
# ------------------------------------------------------------------------------

proc centre::load_sparams {path} {
    if {[catch {metrics::state_sparams [raw::load $path]} vectors]} {
        error "$path: $vectors"
    }
    return $vectors
}

# The points of a full-grid run at the given frequencies.
proc centre::pick_points {vectors frequencies} {
    set all [dict get $vectors frequencies]
    set points [lmap frequency $frequencies {metrics::point_of $all $frequency}]
    set picked [dict create frequencies $frequencies]
    foreach name {s21 s11 s22} {
        dict set picked $name [lmap state [dict get $vectors $name] {
            lmap point $points {lindex $state $point}
        }]
    }
    return $picked
}

proc centre::figures {vectors lsb} {
    return [metrics::band_figures [dict get $vectors s21] [dict get $vectors s11] \
        [dict get $vectors s22] [dict get $vectors frequencies] $lsb]
}

# Largest magnitude of the difference of two S-parameter sets.
proc centre::largest_difference {a b} {
    set largest 0.0
    foreach name {s21 s11 s22} {
        foreach states_a [dict get $a $name] states_b [dict get $b $name] {
            foreach za $states_a zb $states_b {
                set difference [metrics::magnitude [metrics::subtract $za $zb]]
                if {$difference > $largest} {
                    set largest $difference
                }
            }
        }
    }
    return $largest
}

# ------------------------------------------------------------------------------
#  Linear model
# ------------------------------------------------------------------------------

# y + a x over the nested S-parameter lists (state, point, {re im}).
proc centre::axpy {y a x} {
    lmap state_y $y state_x $x {
        lmap zy $state_y zx $state_x {
            lassign $zy yr yi
            lassign $zx xr xi
            list [expr {$yr + $a * $xr}] [expr {$yi + $a * $xi}]
        }
    }
}

# (b - a) / step over the nested lists.
proc centre::slope {a b step} {
    lmap state_a $a state_b $b {
        lmap za $state_a zb $state_b {
            lassign $za ar ai
            lassign $zb br bi
            list [expr {($br - $ar) / $step}] [expr {($bi - $ai) / $step}]
        }
    }
}

# Predicted S-parameters of a case for changes, a dict of knob and change.
proc centre::predict {case changes} {
    set vectors [dict get $case base]
    dict for {knob change} $changes {
        if {$change == 0.0} {
            continue
        }
        foreach name {s21 s11 s22} {
            dict set vectors $name [centre::axpy [dict get $vectors $name] $change \
                [dict get $case slopes $knob $name]]
        }
    }
    return $vectors
}

# ------------------------------------------------------------------------------
#  Judging a case
# ------------------------------------------------------------------------------

# Settings of the judgement, as a dict: rms and phase targets, lsb, and per
# case weight and match limit (dB).
proc centre::judge {figures settings name} {
    set cost [expr {max([dict get $figures rms_error_db] / [dict get $settings rms_target],
        [dict get $figures phase_error_deg] / [dict get $settings phase_target])}]
    set excess [expr {max([dict get $figures s11_db], [dict get $figures s22_db])
        - [dict get $settings limits $name]}]
    return [list [expr {[dict get $settings weights $name] * $cost}] $excess]
}

# Worst of a dict of case and weighted cost: {case cost}, the first on a tie
# in the dict's order.
proc centre::worst {costs} {
    set worst ""
    set largest 0.0
    dict for {name cost} $costs {
        if {$worst eq "" || $cost > $largest} {
            set worst $name
            set largest $cost
        }
    }
    if {$worst eq ""} {
        error "worst of no cases"
    }
    return [list $worst $largest]
}

# ------------------------------------------------------------------------------
#  Pattern search
# ------------------------------------------------------------------------------

# A point of the search: changes, and per case S-parameters, weighted cost
# and match excess, over every case of the model.
proc centre::point {model settings changes} {
    set point [dict create changes $changes vectors {} costs {} excess {}]
    dict for {name case} [dict get $model cases] {
        set vectors [centre::predict $case $changes]
        lassign [centre::judge [centre::figures $vectors [dict get $settings lsb]] $settings $name] \
            cost excess
        dict set point vectors $name $vectors
        dict set point costs $name $cost
        dict set point excess $name $excess
    }
    return $point
}

proc centre::Judged {point judged} {
    set costs [dict create]
    foreach name $judged {
        dict set costs $name [dict get $point costs $name]
    }
    return $costs
}

# The trial point one move away, or "" as soon as it cannot beat current: a
# judged case over the current worst, or any case over its match limit or
# its cap.
proc centre::Trial {model settings current move judged caps} {
    variable tolerance
    set worst [lindex [centre::worst [centre::Judged $current $judged]] 1]
    set changes [dict get $current changes]
    dict for {knob delta} $move {
        dict set changes $knob [expr {[dict get $changes $knob] + $delta}]
    }
    set trial [dict create changes $changes vectors {} costs {} excess {}]

    # most costly judged case first
    set order [lsort -stride 2 -index 1 -real -decreasing [centre::Judged $current $judged]]
    foreach name [dict keys [dict get $current costs]] {
        if {$name ni $judged} {
            lappend order $name ""
        }
    }
    foreach {name previous} $order {
        set vectors [dict get $current vectors $name]
        dict for {knob delta} $move {
            foreach quantity {s21 s11 s22} {
                dict set vectors $quantity [centre::axpy [dict get $vectors $quantity] $delta \
                    [dict get $model cases $name slopes $knob $quantity]]
            }
        }
        lassign [centre::judge [centre::figures $vectors [dict get $settings lsb]] $settings $name] \
            cost excess
        if {$excess > $tolerance} {
            return ""
        }
        if {$name in $judged && $cost > $worst + $tolerance} {
            return ""
        }
        if {[dict exists $caps $name] && $cost > [dict get $caps $name] + $tolerance} {
            return ""
        }
        dict set trial vectors $name $vectors
        dict set trial costs $name $cost
        dict set trial excess $name $excess
    }
    return $trial
}

proc centre::Total {costs} {
    return [tcl::mathop::+ 0.0 {*}[dict values $costs]]
}

# Better: a lower worst, or the same worst and a lower total.
proc centre::Better {trial current judged} {
    variable tolerance
    set new [centre::Judged $trial $judged]
    set old [centre::Judged $current $judged]
    set new_worst [lindex [centre::worst $new] 1]
    set old_worst [lindex [centre::worst $old] 1]
    if {$new_worst < $old_worst - $tolerance} {
        return 1
    }
    return [expr {$new_worst <= $old_worst + $tolerance
        && [centre::Total $new] < [centre::Total $old] - $tolerance}]
}

# Move of size mesh (in perturbation steps) along a direction, a dict of
# knob and sign, clipped to the knob ranges; "" if it moves nothing.
proc centre::Move {model current direction mesh} {
    set move [dict create]
    dict for {knob sign} $direction {
        set step [dict get $model knobs $knob step]
        set low [dict get $model knobs $knob low]
        set high [dict get $model knobs $knob high]
        set now [dict get $current changes $knob]
        set target [expr {min($high, max($low, $now + $sign * $mesh * $step))}]
        if {abs($target - $now) > 1e-12 * $step} {
            dict set move $knob [expr {$target - $now}]
        }
    }
    if {[dict size $move] == 0} {
        return ""
    }
    return $move
}

# Compass search from current over the knobs, with the pairs of knobs tried
# whenever the single knobs stall. The mesh starts at start perturbation
# steps and halves at most halvings times, and no more than budget points
# are judged. Returns {point evaluations}.
proc centre::search {model settings current judged caps start halvings budget} {
    set knobs [dict keys [dict get $model knobs]]
    set singles {}
    foreach knob $knobs {
        lappend singles [dict create $knob 1] [dict create $knob -1]
    }
    set pairs {}
    foreach first $knobs {
        foreach second [lrange $knobs [lsearch -exact $knobs $first]+1 end] {
            foreach a {1 -1} {
                foreach b {1 -1} {
                    lappend pairs [dict create $first $a $second $b]
                }
            }
        }
    }

    set mesh [expr {double($start)}]
    set evaluations 0
    set level 0
    while {$level <= $halvings && $evaluations < $budget} {
        set improved 0
        foreach directions [list $singles $pairs] {
            foreach direction $directions {
                if {$evaluations >= $budget} {
                    break
                }
                set move [centre::Move $model $current $direction $mesh]
                if {$move eq ""} {
                    continue
                }
                incr evaluations
                set trial [centre::Trial $model $settings $current $move $judged $caps]
                if {$trial ne "" && [centre::Better $trial $current $judged]} {
                    set current $trial
                    set improved 1
                }
            }
            if {$improved} {
                break
            }
        }
        if {!$improved} {
            set mesh [expr {$mesh / 2.0}]
            incr level
        }
    }
    return [list $current $evaluations]
}

# Centring over the cases of the model from no change. settings holds lsb,
# rms_target, phase_target, weights and limits (per case), primary (case
# names), hold (a margin in cost, or "" to judge every case together),
# reach (the largest change in perturbation steps, or "" for the knob
# ranges alone), start, halvings and budget. A case whose match already
# misses its limit at the start is held at its start value instead.
# Returns a dict of changes, limits, stages and evaluations.
proc centre::solve {model settings} {
    set names [dict keys [dict get $model cases]]
    set changes [dict create]
    foreach knob [dict keys [dict get $model knobs]] {
        dict set changes $knob 0.0
    }

    # reach of the linear model
    set reach [dict get $settings reach]
    if {$reach ne ""} {
        dict for {knob settings_knob} [dict get $model knobs] {
            set span [expr {$reach * [dict get $settings_knob step]}]
            dict set model knobs $knob low [expr {max([dict get $settings_knob low], -$span)}]
            dict set model knobs $knob high [expr {min([dict get $settings_knob high], $span)}]
        }
    }
    set start [dict get $settings start]
    set halvings [dict get $settings halvings]
    set budget [dict get $settings budget]

    # limits missed at the start
    set point [centre::point $model $settings $changes]
    dict for {name excess} [dict get $point excess] {
        if {$excess > 0.0} {
            dict set settings limits $name [expr {[dict get $settings limits $name] + $excess}]
        }
    }
    set point [centre::point $model $settings $changes]

    # primary cases held first
    set stages {}
    set evaluations 0
    set caps [dict create]
    if {[dict get $settings hold] ne ""} {
        set primary [dict get $settings primary]
        if {[llength $primary] == 0} {
            error "holding the primary cases first needs primary cases"
        }
        foreach name $primary {
            if {$name ni $names} {
                error "primary case $name is not in the model"
            }
        }
        lassign [centre::search $model $settings $point $primary {} $start $halvings $budget] \
            point used
        incr evaluations $used
        set held [lindex [centre::worst [centre::Judged $point $primary]] 1]
        lappend stages [list primary $held $used]
        foreach name $primary {
            dict set caps $name [expr {$held + [dict get $settings hold]}]
        }
    }

    lassign [centre::search $model $settings $point $names $caps $start $halvings $budget] \
        point used
    incr evaluations $used
    lappend stages [list all [lindex [centre::worst [centre::Judged $point $names]] 1] $used]
    return [dict create changes [dict get $point changes] limits [dict get $settings limits] \
        stages $stages evaluations $evaluations]
}
