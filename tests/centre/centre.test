# ==============================================================================
#  centre.test  knob edits, linear centring and its runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::scripts lib metrics.tcl]
source [file join $support::scripts lib raw.tcl]
source [file join $support::scripts lib decks.tcl]
source [file join $support::scripts lib knobs.tcl]
source [file join $support::scripts lib centre.tcl]

set cases_dir [file join $support::root tests cases centre]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc case_text {name} {
    support::slurp [file join $::cases_dir $name]
}

# Lines after the banner
proc body {text} {
    join [lrange [split $text \n] 3 end] \n
}

proc knob_file {text} {
    set path [support::path test.knobs]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc one_knob {settings} {
    knob_file "knob probe {\n$settings\n}\n"
}

set probe_base {
    file       edit.spice
    count      1
    parameters L
    step       0.02
    range      {0.5 2.0}
    maps       "probe"
}

# ------------------------------------------------------------------------------
#  Numbers
# ------------------------------------------------------------------------------

test centre-number-suffixes {SPICE scale suffixes} -body {
    lmap text {0.5n 2.98 1meg 4mil 3.3k 10f 0.6nH 1e-9} {format %.6g [knobs::number $text]}
} -result {5e-10 2.98 1e+06 0.0001016 3300 1e-14 6e-10 1e-09}

test centre-number-expression {an expression is not a plain number} -body {
    knobs::number {{series}}
} -returnCodes error -match glob -result {not a plain number*}

# ------------------------------------------------------------------------------
#  Knob edits
# ------------------------------------------------------------------------------

test centre-edit-known {six knobs on the small netlist give the expected text} -body {
    set knobs [knobs::read_file [file join $cases_dir edit.knobs]]
    set folder [support::path edit]
    file mkdir $folder
    file copy [file join $cases_dir edit.spice] $folder
    knobs::apply $knobs $folder {atten_4_r1 0.71 atten_4_r2 1.8 atten_4_cc 6.1 atten_8_r1 0.9
        atten_8_cc 18.5 ind5_henry 6.25e-10}
    expr {[body [support::slurp [file join $folder edit.spice]]] eq [body [case_text edit_expected.spice]]}
} -result 1

test centre-edit-values {baseline value of each knob} -body {
    set knobs [knobs::read_file [file join $cases_dir edit.knobs]]
    set text [case_text edit.spice]
    lmap name [dict keys $knobs] {format %.6g [knobs::value $name [dict get $knobs $name] $text]}
} -result {0.695 1.775 5.59 0.94 18.26 6e-10}

test centre-edit-terminals {extracted units picked by their terminals in either order} -body {
    set knobs [knobs::read_file [file join $cases_dir edit.knobs]]
    set lines [split [case_text edit.spice] \n]
    lmap statement [knobs::select atten_8_r1 [dict get $knobs atten_8_r1] $lines] {
        dict get $statement name
    }
} -result {X4 X21 X43 X44}

test centre-edit-count {a pattern that selects more instances than its count fails} -body {
    set path [one_knob "$probe_base\nsubckt atten_4\ninstances XR*"]
    set knobs [knobs::read_file $path]
    knobs::value probe [dict get $knobs probe] [case_text edit.spice]
} -returnCodes error -match glob -result {knob probe selects 6 instances*1 expected}

test centre-edit-none {a pattern that selects nothing fails} -body {
    set path [one_knob "$probe_base\nsubckt atten_2\ninstances XR2"]
    set knobs [knobs::read_file $path]
    knobs::value probe [dict get $knobs probe] [case_text edit.spice]
} -returnCodes error -match glob -result {knob probe selects 0 instances*}

test centre-edit-unequal {selected instances that differ in value fail} -body {
    set path [one_knob [string map {"count      1" "count      2"} \
        "$probe_base\nsubckt atten_4\ninstances {XR1A?0? XRG1}"]]
    set knobs [knobs::read_file $path]
    knobs::value probe [dict get $knobs probe] [case_text edit.spice]
} -returnCodes error -match glob -result {*selected values differ*}

test centre-edit-expression {a parameter given as an expression fails} -body {
    set knobs [knobs::read_file [file join $cases_dir pad.knobs]]
    dict set knobs series parameters nominal
    knobs::value series [dict get $knobs series] [case_text pad_run/cells.spice]
} -returnCodes error -match glob -result {*not a plain number}

test centre-edit-missing-parameter {an instance without the parameter fails} -body {
    set path [one_knob [string map {"parameters L" "parameters henry"} \
        "$probe_base\nsubckt atten_4\ninstances XCC"]]
    set knobs [knobs::read_file $path]
    knobs::value probe [dict get $knobs probe] [case_text edit.spice]
} -returnCodes error -match glob -result {*XCC in atten_4 has no henry}

test centre-knob-file-key {an unknown key fails} -body {
    knobs::read_file [one_knob "$probe_base\nsubckt atten_4\ninstances XCC\nstride 2"]
} -returnCodes error -match glob -result {*unknown key 'stride'}

test centre-knob-file-missing-key {a missing key fails} -body {
    knobs::read_file [one_knob [string map {"step       0.02" ""} "$probe_base\nsubckt atten_4\ninstances XCC"]]
} -returnCodes error -match glob -result {*key 'step' missing}

test centre-knob-file-range {a range the wrong way round fails} -body {
    knobs::read_file [one_knob [string map {"{0.5 2.0}" "{2.0 0.5}"} "$probe_base\nsubckt atten_4\ninstances XCC"]]
} -returnCodes error -match glob -result {*two increasing numbers*}

test centre-knob-file-twice {a key given twice fails} -body {
    knobs::read_file [one_knob "$probe_base\nsubckt atten_4\ninstances XCC\nstep 0.04"]
} -returnCodes error -match glob -result {*a key is given twice}

test centre-knob-file-absent {a missing knob file fails} -body {
    knobs::read_file [file join $cases_dir no_such.knobs]
} -returnCodes error -match glob -result {knob file not found*}

# ------------------------------------------------------------------------------
#  Deck sweep
# ------------------------------------------------------------------------------

test centre-points {the sp sweep becomes linear over its span} -body {
    set text [centre::set_points [case_text pad_run/run.sp] 5]
    lsearch -inline -all -regexp [split $text \n] {^\s*sp\s}
} -result {{sp lin 5 1e9 3e9}}

test centre-points-none {a deck without an sp sweep fails} -body {
    centre::set_points [case_text edit.spice] 5
} -returnCodes error -result {the deck holds 0 sp sweeps, one expected}

test centre-solver-klu {KLU on an .option line becomes the sparse solver} -body {
    centre::set_solver ".option seed=1 klu\n.options klu reltol=1e-4\n* klu in a comment\nXklu a b klu"
} -result [list ".option seed=1 sparse\n.options sparse reltol=1e-4\n* klu in a comment\nXklu a b klu" 1]

test centre-solver-none {a deck without KLU is left as it is} -body {
    centre::set_solver ".option seed=1\n.end"
} -result [list ".option seed=1\n.end" 0]

# ------------------------------------------------------------------------------
#  Judging and the worst
# ------------------------------------------------------------------------------

set judge_settings {rms_target 0.5 phase_target 5.0 weights {a 2.0 b 1.0} limits {a -12.0 b -10.0}}

test centre-judge-phase {phase term, weight 2, S11 1 dB over its limit} -body {
    centre::judge {rms_error_db 0.3 phase_error_deg 4.0 s11_db -11.0 s22_db -13.0} $judge_settings a
} -result {1.6 1.0}

test centre-judge-rms {rms term, S22 under its limit} -body {
    lindex [centre::judge {rms_error_db 0.45 phase_error_deg 2.0 s11_db -14.0 s22_db -10.5} \
        $judge_settings b] 0
} -match within -result [list 0.9 1e-12]

test centre-judge-rms-excess {match excess of the same case is negative} -body {
    lindex [centre::judge {rms_error_db 0.45 phase_error_deg 2.0 s11_db -14.0 s22_db -10.5} \
        $judge_settings b] 1
} -result -0.5

test centre-worst-last {larger cost written last} -body {
    centre::worst {ss_hot_plow 0.8 ff_cold_phigh 1.9 tt 0.3}
} -result {ff_cold_phigh 1.9}

test centre-worst-first {larger cost written first} -body {
    centre::worst {ff_cold_phigh 1.9 ss_hot_plow 0.8 tt 0.3}
} -result {ff_cold_phigh 1.9}

test centre-worst-negative {costs below zero still give a worst} -body {
    centre::worst {a -3.0 b -1.0}
} -result {b -1.0}

test centre-worst-empty {no cases fail} -body {
    centre::worst {}
} -returnCodes error -result {worst of no cases}

# ------------------------------------------------------------------------------
#  Synthetic linear models
# ------------------------------------------------------------------------------

set synthetic_frequencies {1e9 2e9}

# Error patterns of two knobs over the states, as {re im} per state.
proc pattern {knob state} {
    if {$state == 0} {
        return {0.0 0.0}
    }
    if {$knob == 1} {
        list [expr {0.02 * (($state % 3) - 1)}] [expr {0.01 * (($state % 5) - 2)}]
    } else {
        list [expr {0.015 * (($state % 4) - 1.5)}] [expr {-0.012 * (($state % 7) - 3)}]
    }
}

# S21 of a state is ideal * (1 + sum of sign * h(knob) * (dp - optimum)), so
# every figure is zero at the optimum. S11 is 0.1 * (1 + match * dp1) and
# S22 is 0.05 throughout.
proc synthetic_case {optima {sign 1.0} {match 0.0}} {
    set case [dict create base {} slopes {}]
    foreach name {s21 s11 s22} {
        set base_$name {}
    }
    set slopes [dict create]
    for {set state 0} {$state < 64} {incr state} {
        set ideal [expr {10.0 ** (-(1.5 + 0.5 * $state) / 20.0)}]
        set re 1.0
        set im 0.0
        set knob 1
        foreach optimum $optima {
            lassign [pattern $knob $state] hr hi
            set re [expr {$re - $sign * $hr * $optimum}]
            set im [expr {$im - $sign * $hi * $optimum}]
            dict lappend slopes k$knob [lrepeat [llength $::synthetic_frequencies] \
                [list [expr {$sign * $ideal * $hr}] [expr {$sign * $ideal * $hi}]]]
            incr knob
        }
        lappend base_s21 [lrepeat [llength $::synthetic_frequencies] \
            [list [expr {$ideal * $re}] [expr {$ideal * $im}]]]
        lappend base_s11 [lrepeat [llength $::synthetic_frequencies] {0.1 0.0}]
        lappend base_s22 [lrepeat [llength $::synthetic_frequencies] {0.05 0.0}]
    }
    dict set case base [dict create frequencies $::synthetic_frequencies \
        s21 $base_s21 s11 $base_s11 s22 $base_s22]
    set zero [lrepeat 64 [lrepeat [llength $::synthetic_frequencies] {0.0 0.0}]]
    set knob 1
    foreach optimum $optima {
        set s11_slope $zero
        if {$knob == 1} {
            set s11_slope [lrepeat 64 [lrepeat [llength $::synthetic_frequencies] \
                [list [expr {0.1 * $match}] 0.0]]]
        }
        dict set case slopes k$knob [dict create s21 [dict get $slopes k$knob] s11 $s11_slope s22 $zero]
        incr knob
    }
    return $case
}

proc synthetic_model {cases {count 1} {low -1.0} {high 1.0}} {
    set model [dict create frequencies $::synthetic_frequencies knobs {} cases {}]
    for {set knob 1} {$knob <= $count} {incr knob} {
        dict set model knobs k$knob [dict create step 0.1 low $low high $high base 0.0]
    }
    dict for {name case} $cases {
        dict set model cases $name $case
    }
    return $model
}

proc synthetic_settings {model args} {
    set settings [dict create lsb 0.5 rms_target 0.5 phase_target 5.0 primary {} hold "" reach "" \
        start 4 halvings 10 budget 4000 weights {} limits {}]
    foreach name [dict keys [dict get $model cases]] {
        dict set settings weights $name 1.0
        dict set settings limits $name -10.0
    }
    return [dict merge $settings $args]
}

proc changes_of {result} {
    lmap {knob change} [dict get $result changes] {format %.3f $change}
}

proc cost_at {model settings name changes} {
    set figures [centre::figures [centre::predict [dict get $model cases $name] $changes] 0.5]
    lindex [centre::judge $figures $settings $name] 0
}

test centre-predict-zero {the synthetic case has no error at its optimum} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.237 -0.18}]] 2]
    set figures [centre::figures [centre::predict [dict get $model cases a] {k1 0.237 k2 -0.18}] 0.5]
    list [format %.6f [dict get $figures rms_error_db]] [format %.6f [dict get $figures phase_error_deg]]
} -result {0.000000 0.000000}

test centre-solve-known {two knobs reach the known optimum} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.237 -0.18}]] 2]
    changes_of [centre::solve $model [synthetic_settings $model]]
} -result {0.237 -0.180}

test centre-solve-baseline-cost {the synthetic baseline misses by a known order} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.237 -0.18}]] 2]
    expr {[cost_at $model [synthetic_settings $model] a {k1 0.0 k2 0.0}] > 0.05}
} -result 1

set opposed [dict create plus [synthetic_case {0.4}] minus [synthetic_case {-0.2} -1.0]]
set opposed_reversed [dict create minus [dict get $opposed minus] plus [dict get $opposed plus]]

test centre-solve-opposed {cases pulling +0.4 and -0.2 meet at 0.1} -body {
    set model [synthetic_model $opposed]
    changes_of [centre::solve $model [synthetic_settings $model]]
} -result 0.100

test centre-solve-opposed-reversed {the same with the cases in the other order} -body {
    set model [synthetic_model $opposed_reversed]
    changes_of [centre::solve $model [synthetic_settings $model]]
} -result 0.100

test centre-solve-held {the primary case held first keeps its own optimum} -body {
    set model [synthetic_model $opposed]
    changes_of [centre::solve $model [synthetic_settings $model primary plus hold 0.0]]
} -result 0.400

test centre-solve-held-reversed {held first, the other primary case} -body {
    set model [synthetic_model $opposed]
    changes_of [centre::solve $model [synthetic_settings $model primary minus hold 0.0]]
} -result -0.200

test centre-solve-weighted {a weight of 3 balances the weighted costs} -body {
    set model [synthetic_model $opposed]
    set settings [synthetic_settings $model weights {plus 3.0 minus 1.0}]
    set changes [dict get [centre::solve $model $settings] changes]
    set plus [cost_at $model $settings plus $changes]
    set minus [cost_at $model $settings minus $changes]
    list [expr {[dict get $changes k1] > 0.1 && [dict get $changes k1] < 0.4}] \
        [expr {abs($plus - $minus) < 0.01 * $minus}]
} -result {1 1}

test centre-solve-range {an optimum beyond the range stops at its end} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.4}]] 1 -0.5 0.25]
    changes_of [centre::solve $model [synthetic_settings $model]]
} -result 0.250

test centre-solve-reach {a reach of 2 steps of 0.1 stops the knob at 0.2} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.4}]]]
    changes_of [centre::solve $model [synthetic_settings $model reach 2.0]]
} -result 0.200

test centre-solve-reach-range {the knob range still binds inside the reach} -body {
    set model [synthetic_model [dict create a [synthetic_case {-0.4}]] 1 -0.15 1.0]
    changes_of [centre::solve $model [synthetic_settings $model reach 2.0]]
} -result -0.150

test centre-solve-match {S11 rising to its -15 dB limit stops the knob} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.4} 1.0 2.5]]]
    set result [centre::solve $model [synthetic_settings $model limits {a -15.0}]]
    set change [dict get $result changes k1]
    set edge [expr {(10.0 ** (5.0 / 20.0) - 1.0) / 2.5}]
    list [expr {$change <= $edge + 1e-9}] [expr {$change > $edge - 0.005}]
} -result {1 1}

test centre-solve-match-missed {a limit missed at the start holds the start value} -body {
    set model [synthetic_model [dict create a [synthetic_case {0.4} 1.0 2.5]]]
    set result [centre::solve $model [synthetic_settings $model limits {a -25.0}]]
    list [changes_of $result] [format %.3f [dict get $result limits a]]
} -result {0.000 -20.000}

test centre-solve-hold-unknown {a primary case outside the model fails} -body {
    set model [synthetic_model $opposed]
    centre::solve $model [synthetic_settings $model primary tt hold 0.0]
} -returnCodes error -result {primary case tt is not in the model}

# ------------------------------------------------------------------------------
#  Runs of the pad test folder
# ------------------------------------------------------------------------------

# A run folder of the test pad with its own raw file, as signoff leaves one.
proc pad_case {name {deck run.sp} {options ""}} {
    set folder [file join [support::path cases] $name]
    file mkdir $folder
    file copy [file join $::cases_dir pad_run cells.spice] $folder
    set text [support::slurp [file join $::cases_dir pad_run run.sp]]
    if {$options ne ""} {
        set text [string map [list ".include cells.spice" ".include cells.spice\n$options"] $text]
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    decks::spiceinit $folder
    run_ngspice $folder
    if {$deck ne "run.sp"} {
        file copy -force [file join $::cases_dir $deck] [file join $folder run.sp]
    }
    file delete [file join $folder .spiceinit]
    return $folder
}

# Runs ngspice in the folder, as signoff's runs do.
proc run_ngspice {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >ngspice.txt 2>@1} message]
    cd $here
    if {$status || ![file exists [file join $folder sparams.raw]]} {
        error "ngspice failed in $folder: $message"
    }
    file delete [file join $folder ngspice.txt]
}

proc centre_run {args} {
    support::run centre.tcl {*}$args
}

proc read_data {path} {
    support::slurp $path
}

test centre-pad-all {the test pad is centred and verified from 3 % off} -body {
    set first [pad_case case_a]
    set second [pad_case case_b]
    set out [support::path out]
    set result [centre_run all --knobs [file join $cases_dir pad.knobs] --out $out --jobs 2 \
        --primary case_a $first $second]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set values [dict get [read_data [file join $out solution.tcl]] values]
    set simulated [support::measure sparams_post.tcl [file join $out verify case_a sparams.raw]]
    set baseline [support::measure sparams_post.tcl [file join $first sparams.raw]]
    list [expr {abs([dict get $values series] - 1.0) < 0.002}] \
        [expr {[dict get $baseline rms_error_db] > 0.1}] \
        [expr {[dict get $simulated rms_error_db] < 0.005}]
} -result {1 1 1}

test centre-pad-rerun {the unedited copies reproduce the source runs} -body {
    set folder [pad_case case_c]
    set out [support::path out]
    set result [centre_run model --knobs [file join $cases_dir pad.knobs] --out $out $folder]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set model [read_data [file join $out model.tcl]]
    list [dict get $model cases case_c rerun] [llength [dict get $model frequencies]] \
        [format %.4f [dict get $model knobs series step]]
} -result {0.0 5 0.0100}

test centre-pad-klu {a KLU deck is modelled on the sparse solver and rerun as it stands} -body {
    set folder [pad_case case_k run.sp ".option klu"]
    set out [support::path out]
    set result [centre_run model --knobs [file join $cases_dir pad.knobs] --out $out $folder]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set model [read_data [file join $out model.tcl]]
    set runs [file join $out runs case_k]
    list [dict get $model cases case_k rerun] [expr {[dict get $model cases case_k solver] < 1e-9}] \
        [lsearch -inline -regexp [split [support::slurp [file join $runs base run.sp]] \n] {^\.option}] \
        [lsearch -inline -regexp [split [support::slurp [file join $runs series run.sp]] \n] {^\.option}] \
        [lsearch -inline -regexp [split [support::slurp [file join $runs deck run.sp]] \n] {^\.option}]
} -result {0.0 1 {.option sparse} {.option sparse} {.option klu}}

test centre-pad-edit {a perturbation copy carries its knob's step and the reduced sweep} -body {
    set folder [pad_case case_d]
    set out [support::path out]
    set result [centre_run model --knobs [file join $cases_dir pad.knobs] --out $out $folder]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set copy [file join $out runs case_d series]
    list {*}[lsearch -inline -all -regexp [split [support::slurp [file join $copy cells.spice]] \n] {^XRS}] \
        [lsearch -inline -regexp [split [support::slurp [file join $copy run.sp]] \n] {^\s*sp\s}]
} -result {{XRS1 a m scaled_r scale=1.04 nominal={series}} {XRS2 m b scaled_r scale=1.04}\
    {XRSH m 0 scaled_r nominal={shunt} scale=1} {sp lin 5 1e9 3e9}}

# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

test centre-missing-folder {a run folder that does not exist fails} -body {
    set out [support::path out]
    support::refusal centre.tcl model --knobs [file join $cases_dir pad.knobs] --out $out \
        [file join $cases_dir no_such_run]
} -match glob -result {*run folder not found*}

test centre-missing-raw {a run folder without its raw file fails} -body {
    set folder [pad_case case_e]
    file delete [file join $folder sparams.raw]
    support::refusal centre.tcl model --knobs [file join $cases_dir pad.knobs] \
        --out [support::path out] $folder
} -match glob -result {*holds 0 raw files, one expected*}

test centre-garbled-raw {a garbled raw file fails} -body {
    set folder [pad_case case_f]
    set raw [file join $folder sparams.raw]
    set damaged [support::damaged $raw garbled]
    file rename -force $damaged $raw
    support::refusal centre.tcl model --knobs [file join $cases_dir pad.knobs] \
        --out [support::path out] $folder
} -match glob -result {*not a number*}

test centre-failed-run {a run that ngspice refuses fails the stage} -body {
    set folder [pad_case case_g broken_run.sp]
    support::refusal centre.tcl model --knobs [file join $cases_dir pad.knobs] \
        --out [support::path out] --jobs 2 $folder
} -match glob -result {*runs failed*case_g*}

test centre-missing-solution {verify without a solution fails} -body {
    set folder [pad_case case_h]
    support::refusal centre.tcl verify --knobs [file join $cases_dir pad.knobs] \
        --out [support::path out] $folder
} -match glob -result {*solution not found*}

test centre-verify-other-design {verify on a folder whose knob differs from the model's fails} -body {
    set folder [pad_case case_j]
    set out [support::path out]
    set result [centre_run model --knobs [file join $cases_dir pad.knobs] --out $out $folder]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set result [centre_run solve --out $out]
    if {[dict get $result code] != 0} {
        error [dict get $result err]
    }
    set cells [file join $folder cells.spice]
    set text [string map {scale=1.03 scale=1.05} [support::slurp $cells]]
    set channel [open $cells w]
    puts -nonewline $channel $text
    close $channel
    support::refusal centre.tcl verify --knobs [file join $cases_dir pad.knobs] --out $out $folder
} -match glob -result {*knob series is 1.05 in case_j, but the model was made at 1.03}

test centre-duplicate-case {two run folders of one name fail} -body {
    set first [pad_case case_i]
    set second [file join [support::path other] case_i]
    file mkdir [file dirname $second]
    file copy $first $second
    support::refusal centre.tcl model --knobs [file join $cases_dir pad.knobs] \
        --out [support::path out] $first $second
} -match glob -result {*two run folders for case case_i*}

support::cleanup
cleanupTests
