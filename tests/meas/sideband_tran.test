# ==============================================================================
#  sideband_tran.test  two-copy ripple sidebands and side-by-side runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::scripts lib raw.tcl]
source [file join $support::scripts lib metrics.tcl]
source [file join $support::scripts lib decks.tcl]
source [file join $support::scripts sideband_tran_bench.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set carrier 1e9
set ripple  1e8
set options [list --carrier $carrier --ripple $ripple --start 2e-9 --periods 2]

proc level {dbc} {
    expr {10 ** ($dbc / 20.0)}
}

# Carrier of the given amplitude with tones at carrier + k * ripple. Tones
# is a dict of k and amplitude relative to the carrier, and share scales the
# carrier itself (0 leaves the tones alone).
proc carrier_with {times amplitude tones {share 1.0}} {
    set pi [expr {acos(-1.0)}]
    lmap time $times {
        set value [expr {$share * cos(2.0 * $pi * $::carrier * $time)}]
        dict for {order relative} $tones {
            set frequency [expr {$::carrier + $order * $::ripple}]
            set value [expr {$value + $relative * cos(2.0 * $pi * $frequency * $time)}]
        }
        expr {$amplitude * $value}
    }
}

# One transient plot. The rippled copy carries the common tones plus its own,
# the clean copy the common tones alone.
proc copies_raw {own args} {
    set step 10e-12
    set count 2501
    set rippled_name v(out_rippled)
    set clean_name v(out_clean)
    set common {}
    set clean_amplitude 0.4
    set ripple_amplitude 0.03
    set plots 1
    foreach {key value} $args {
        switch -- $key {
            -step      {set step $value}
            -count     {set count $value}
            -rippled   {set rippled_name $value}
            -clean     {set clean_name $value}
            -common    {set common $value}
            -amplitude {set clean_amplitude $value}
            -ripple    {set ripple_amplitude $value}
            -plots     {set plots $value}
        }
    }
    set times [rawgen::time_axis 0.0 $step $count]
    set rippled_values [lmap a [carrier_with $times 0.4 $common] b [carrier_with $times 0.4 $own 0.0] {
        expr {$a + $b}
    }]
    set clean_values [carrier_with $times $clean_amplitude $common]
    set vectors [list [list time time $times] \
        [list $rippled_name voltage $rippled_values] \
        [list $clean_name voltage $clean_values] \
        [list ripple notype [lrepeat $count $ripple_amplitude]]]
    set plot [dict create plotname "Transient Analysis" flags real vectors $vectors]
    rawgen::write [support::path copies.raw] [lrepeat $plots $plot]
}

# The two copies as the transients of two runs, {rippled clean}. The clean
# run may take its own step, vector name or one moved time point (-nudge).
proc separate_raws {own args} {
    set step 10e-12
    set count 2501
    set clean_step ""
    set clean_name v(out_clean)
    set nudge -1
    foreach {key value} $args {
        switch -- $key {
            -step       {set step $value}
            -count      {set count $value}
            -clean_step {set clean_step $value}
            -clean      {set clean_name $value}
            -nudge      {set nudge $value}
        }
    }
    if {$clean_step eq ""} {
        set clean_step $step
    }
    set times [rawgen::time_axis 0.0 $step $count]
    set clean_times [rawgen::time_axis 0.0 $clean_step $count]
    if {$nudge >= 0} {
        lset clean_times $nudge [expr {[lindex $clean_times $nudge] + 1e-15}]
    }
    set rippled_values [lmap a [carrier_with $times 0.4 {}] b [carrier_with $times 0.4 $own 0.0] {
        expr {$a + $b}
    }]
    set rippled [dict create plotname "Transient Analysis" flags real vectors [list \
        [list time time $times] \
        [list v(out_rippled) voltage $rippled_values] \
        [list ripple notype [lrepeat $count 0.03]]]]
    set clean [dict create plotname "Transient Analysis" flags real vectors [list \
        [list time time $clean_times] \
        [list $clean_name voltage [carrier_with $clean_times 0.4 {}]]]]
    return [list [rawgen::write [support::path rippled.raw] [list $rippled]] \
        [rawgen::write [support::path clean.raw] [list $clean]]]
}

proc tran_figures {raw args} {
    set figures [support::measure sideband_tran_post.tcl $raw {*}$::options {*}$args]
    dict map {name value} $figures {format %.2f $value}
}

# A run folder of tests/cases/meas/copies.sp
proc copies_run {stem} {
    set run [support::path $stem]
    file mkdir $run
    decks::spiceinit $run
    return $run
}

set am60 [dict create -1 [level -60] 1 [level -60]]
set quiet [dict create -3 [level -110] -2 [level -110] 2 [level -110] 3 [level -110]]

# ------------------------------------------------------------------------------
#  Known sidebands
# ------------------------------------------------------------------------------

test tran-am-60 {-60 dBc on the rippled copy, -110 dBc floor tones} -body {
    tran_figures [copies_raw [dict merge $am60 $quiet]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -60.00 sideband_floor_dbc -110.00}

test tran-am-80 {-80 dBc} -body {
    dict get [tran_figures [copies_raw [dict create -1 [level -80] 1 [level -80]]]] sideband_tran_dbc
} -result -80.00

# A single copy read alone would give -40 dBc here.
test tran-common-cancels {-40 dBc common to both copies cancels} -body {
    set common [dict create -1 [level -40] 1 [level -40]]
    dict get [tran_figures [copies_raw [dict merge $am60 $quiet] -common $common]] sideband_tran_dbc
} -match within -result {-60.0 0.01}

test tran-clean-carrier {levels are relative to the clean copy's carrier} -body {
    dict get [tran_figures [copies_raw $am60 -amplitude 0.2]] sideband_tran_dbc
} -match within -result {-53.98 0.01}

test tran-off-grid {7 ps simulator step, resampled by interpolation} -body {
    dict get [tran_figures [copies_raw $am60 -step 7e-12 -count 3572]] sideband_tran_dbc
} -match within -result {-60.0 0.05}

# ------------------------------------------------------------------------------
#  Larger side and floor
# ------------------------------------------------------------------------------

test tran-lower-larger {lower -60 dBc, upper -66 dBc} -body {
    tran_figures [copies_raw [dict merge $quiet [dict create -1 [level -60] 1 [level -66]]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -66.00 sideband_floor_dbc -110.00}

test tran-upper-larger {upper -60 dBc, lower -66 dBc} -body {
    tran_figures [copies_raw [dict merge $quiet [dict create -1 [level -66] 1 [level -60]]]]
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -66.00 sideband_upper_dbc -60.00 sideband_floor_dbc -110.00}

test tran-floor-second {floor set by a tone at the second order, below the carrier} -body {
    set tones [dict merge $am60 [dict create -2 [level -85] 2 [level -95] -3 [level -100] 3 [level -100]]]
    dict get [tran_figures [copies_raw $tones]] sideband_floor_dbc
} -result -85.00

test tran-floor-third {floor set by a tone at the third order, above the carrier} -body {
    set tones [dict merge $am60 [dict create -2 [level -100] 2 [level -95] -3 [level -100] 3 [level -85]]]
    dict get [tran_figures [copies_raw $tones]] sideband_floor_dbc
} -result -85.00

# ------------------------------------------------------------------------------
#  Estimate and floor margin
# ------------------------------------------------------------------------------

test tran-estimate-above {estimate above the transient level} -body {
    set figures [tran_figures [copies_raw [dict merge $am60 $quiet]] --estimate -59.5]
    list [dict get $figures sideband_est_dbc] [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {-59.50 0.50 50.50}

test tran-estimate-below {estimate below the transient level, difference positive} -body {
    set figures [tran_figures [copies_raw [dict merge $am60 $quiet]] --estimate -61.25]
    list [dict get $figures sideband_diff_db] [dict get $figures floor_margin_db]
} -result {1.25 48.75}

test tran-floor-over-estimate {floor above the estimate gives a negative margin} -body {
    set tones [dict merge $am60 [dict create 2 [level -70]]]
    dict get [tran_figures [copies_raw $tones] --estimate -80] floor_margin_db
} -result -10.00

test tran-no-estimate {no estimate figures without --estimate} -body {
    lsort [dict keys [tran_figures [copies_raw $am60]]]
} -result {sideband_floor_dbc sideband_lower_dbc sideband_tran_dbc sideband_upper_dbc}

# ------------------------------------------------------------------------------
#  Copies from two runs
# ------------------------------------------------------------------------------

test tran-separate {clean copy from its own run} -body {
    lassign [separate_raws [dict merge $am60 $quiet]] rippled clean
    tran_figures $rippled --clean $clean
} -result {sideband_tran_dbc -60.00 sideband_lower_dbc -60.00 sideband_upper_dbc -60.00 sideband_floor_dbc -110.00}

test tran-separate-estimate {estimate against copies from two runs} -body {
    lassign [separate_raws [dict merge $am60 $quiet]] rippled clean
    dict get [tran_figures $rippled --clean $clean --estimate -61.0] sideband_diff_db
} -result 1.00

test tran-separate-same-name {copies from two runs may share a vector name} -body {
    lassign [separate_raws $am60 -clean v(out_rippled)] rippled clean
    dict get [tran_figures $rippled --clean $clean --reference v(out_rippled)] sideband_tran_dbc
} -result -60.00

test tran-separate-absent {clean run lacks the reference vector} -body {
    lassign [separate_raws $am60 -clean v(out)] rippled clean
    support::refusal sideband_tran_post.tcl $rippled {*}$options --clean $clean
} -match glob -result {*v(out_clean)*not found*}

test tran-separate-step {clean run on another step} -body {
    lassign [separate_raws $am60 -clean_step 10.001e-12] rippled clean
    support::refusal sideband_tran_post.tcl $rippled {*}$options --clean $clean
} -match glob -result {*time points part at*}

test tran-separate-point {one time point of the clean run moved} -body {
    lassign [separate_raws $am60 -nudge 1200] rippled clean
    support::refusal sideband_tran_post.tcl $rippled {*}$options --clean $clean
} -match glob -result {*time points part at*}

test tran-separate-count {clean run one point shorter} -body {
    lassign [separate_raws $am60] rippled clean
    set short [separate_raws $am60 -count 2500]
    support::refusal sideband_tran_post.tcl $rippled {*}$options --clean [lindex $short 1]
} -match glob -result {*2501 and 2500 time points*}

test tran-separate-missing {clean run wrote no raw file} -body {
    lassign [separate_raws $am60] rippled clean
    file delete $clean
    support::refusal sideband_tran_post.tcl $rippled {*}$options --clean $clean
} -match glob -result {*raw file not found*}

test tran-separate-garbled {clean run's raw file garbled} -body {
    lassign [separate_raws $am60] rippled clean
    support::refused sideband_tran_post.tcl $rippled {*}$options \
        --clean [support::damaged $clean garbled]
} -result refused

test tran-separate-truncated {clean run's raw file cut short} -body {
    lassign [separate_raws $am60] rippled clean
    support::refusal sideband_tran_post.tcl $rippled {*}$options \
        --clean [support::damaged $clean truncated]
} -match glob -result {*truncated*}

# ------------------------------------------------------------------------------
#  Runs side by side
# ------------------------------------------------------------------------------

test tran-compose-overrides {parameters and options go in ahead of .end} -body {
    set text [decks::compose tests/cases/meas/copies.sp -params {load 2k stop 1n} -options klu]
    lrange [split [string trimright $text \n] \n] end-3 end
} -result {{.param load=2k} {.param stop=1n} {.options klu} .end}

test tran-compose-plain {no overrides leave the deck as it was} -body {
    set text [decks::compose tests/cases/meas/copies.sp]
    list [regexp -line {^\.options} $text] [lindex [split [string trimright $text \n] \n] end]
} -result {0 .end}

test tran-compose-drop {elements left out with their continuation lines} -body {
    set text [decks::compose tests/cases/meas/copies.sp -drop {c1 VIN}]
    list [regexp -line -nocase {^(c1|vin)\s} $text] [regexp -line {^\+} $text] \
        [regexp -line {^R1\s} $text]
} -result {0 0 1}

test tran-compose-drop-absent {an element to leave out that the deck lacks} -body {
    decks::compose tests/cases/meas/copies.sp -drop {C1 C2}
} -returnCodes error -match glob -result {*holds no element c2 to leave out}

test tran-side-by-side {two runs side by side share one grid} -body {
    set first [copies_run first]
    set second [copies_run second]
    set one [decks::start tests/cases/meas/copies.sp $first copies -params {load 1k}]
    set two [decks::start tests/cases/meas/copies.sp $second copies -params {load 2k} -options klu]
    decks::finish $one
    decks::finish $two
    set plot_one [lindex [raw::load [file join $first copies.raw]] 0]
    set plot_two [lindex [raw::load [file join $second copies.raw]] 0]
    set peak_one [metrics::max_of [raw::real $plot_one v(out)]]
    set peak_two [metrics::max_of [raw::real $plot_two v(out)]]
    list [expr {[raw::real $plot_one time] eq [raw::real $plot_two time]}] \
        [expr {$peak_two < $peak_one}] \
        [regexp {Using KLU} [support::slurp [file join $second copies.log]]]
} -result {1 1 1}

test tran-side-by-side-error {a run that ngspice refuses fails when it is awaited} -body {
    set run [copies_run broken]
    decks::finish [decks::start tests/cases/meas/copies_broken.sp $run copies_broken]
} -returnCodes error -match glob -result {ngspice *copies_broken.sp*}

test tran-side-by-side-stop {a run no longer wanted is ended} -body {
    set run [copies_run stopped]
    set handle [decks::start tests/cases/meas/copies.sp $run copies -params {stop 1m}]
    set process [pid [lindex $handle 0]]
    decks::stop $handle
    list [file exists /proc/$process] [file exists [file join $run copies.raw]]
} -result {0 0}

# ------------------------------------------------------------------------------
#  CI bench
# ------------------------------------------------------------------------------

# Runs body with the SIGNOFF_ variables of settings alone.
proc with_signoff {settings body} {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    array set ::env $settings
    set status [catch {uplevel 1 $body} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $status $result
}

test tran-bench-given {parameters that signoff sets reach the deck} -body {
    with_signoff {SIGNOFF_RIPPLE 0.003 SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt} {
        bench::given_parameters $bench::deck
    }
} -result {ripple 0.003}

test tran-bench-given-none {no parameters given} -body {
    with_signoff {SIGNOFF_VDD 1.8} {
        bench::given_parameters $bench::deck
    }
} -result {}

test tran-bench-copies {each copy's elements are in the deck} -body {
    dict for {copy elements} $bench::copies {
        decks::compose $bench::deck -drop $elements
    }
    lsort [dict keys $bench::copies]
} -result {clean rippled}

test tran-bench-tight {tight settings refused, since they need one run} -body {
    set run [support::path tight]
    file mkdir $run
    set header [support::path header.spice]
    decks::write $header "* header\n"
    with_signoff [list SIGNOFF_DIR $run SIGNOFF_HEADER $header SIGNOFF_NETLIST $header \
            SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_TIGHT 1] {
        bench::main {}
    }
} -returnCodes error -match glob -result {tight settings need both copies in one run*}

test tran-bench-needs-signoff {the bench refuses to run without signoff's settings} -body {
    with_signoff {} {
        bench::main {}
    }
} -returnCodes error -match glob -result {SIGNOFF_* is not set*}

test tran-bench-arguments {the bench takes no arguments} -body {
    bench::main {extra}
} -returnCodes error -match glob -result {usage: sideband_tran_bench.tcl*}

# ------------------------------------------------------------------------------
#  Options and errors
# ------------------------------------------------------------------------------

test tran-vector-options {copies under other names} -body {
    set raw [copies_raw $am60 -rippled v(rfout_a) -clean v(rfout_b)]
    dict get [tran_figures $raw --vector v(rfout_a) --reference v(rfout_b)] sideband_tran_dbc
} -result -60.00

test tran-vector-absent {default clean vector absent} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -clean v(rfout_b)] {*}$options
} -match glob -result {*v(out_clean)*not found*}

test tran-same-vector {rippled and clean named alike} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] {*}$options --reference v(out_rippled)
} -match glob -result {*same vector*}

test tran-no-ripple {ripple amplitude zero} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -ripple 0.0] {*}$options
} -match glob -result {*not positive*}

test tran-two-plots {two transient plots} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60 -plots 2] {*}$options
} -match glob -result {*one transient plot expected, found 2*}

test tran-window-past-end {window runs past the end of the data} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1e9 --ripple 1e8 --start 6e-9 --periods 2
} -match glob -result {*past the end*}

test tran-window-before-start {window starts before the data} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1e9 --ripple 1e8 --start -1e-9 --periods 2
} -match glob -result {*before the data*}

test tran-partial-periods {carrier periods not whole in the window} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] \
        --carrier 1.025e9 --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*not a whole number*}

test tran-garbled {a value replaced by text} -body {
    support::refused sideband_tran_post.tcl [support::damaged [copies_raw $am60] garbled] {*}$options
} -result refused

test tran-truncated {raw file cut short} -body {
    support::refusal sideband_tran_post.tcl [support::damaged [copies_raw $am60] truncated] {*}$options
} -match glob -result {*truncated*}

test tran-missing-option {--periods not given} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] --carrier 1e9 --ripple 1e8 --start 2e-9
} -match glob -result {*--periods is required*}

test tran-bad-number {carrier not a number} -body {
    support::refusal sideband_tran_post.tcl [copies_raw $am60] --carrier 1GHz --ripple 1e8 --start 2e-9 --periods 2
} -match glob -result {*--carrier must be a number*}

support::cleanup
cleanupTests
