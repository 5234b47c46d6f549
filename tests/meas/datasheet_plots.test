# ==============================================================================
#  datasheet_plots.test  datasheet figures from synthetic runs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

set bands {1e9 2e9 3e9}

proc pad_model {state frequency} {
    set ghz [expr {$frequency / 1e9}]
    list [expr {1.5 + 0.3 * $ghz + 0.5 * $state + 0.02 * ($state % 3)}] \
        [expr {0.04 * $state * $ghz}] [expr {-20.0 + $ghz}] [expr {-22.0 + $ghz}]
}

proc good_raw {} {
    rawgen::write [support::path good.raw] [rawgen::state_plots $::bands pad_model]
}

proc sweep_csv {} {
    set path [support::path sweep.csv]
    set channel [open $path w]
    puts $channel "# Verilog-A model, corner tt, synthetic sweep"
    puts $channel "state,frequency_hz,attenuation_db,relative_phase_deg,s11_db,s22_db"
    for {set state 0} {$state < 64} {incr state} {
        foreach frequency {0.5e9 1e9 2e9 3e9 4e9} {
            lassign [pad_model $state $frequency] atten phase s11 s22
            puts $channel [format "%d,%.0f,%.4f,%.3f,%.3f,%.3f" $state $frequency $atten $phase $s11 $s22]
        }
    }
    close $channel
    return $path
}

proc plots {raw args} {
    set out [support::path png]
    set result [support::run datasheet_plots.tcl --typical $raw \
        --corner tt=$raw --corner ss_hot=$raw --run synthetic --out $out {*}$args]
    dict set result folder $out
    return $result
}

# Name and size of every PNG in the folder, refusing any other content.
proc png_files {folder} {
    set files {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set channel [open $path rb]
        set header [read $channel 24]
        close $channel
        if {[string range $header 0 7] ne "\x89PNG\r\n\x1a\n"
                || ![binary scan $header @16II width height]} {
            error "not a PNG: $path"
        }
        lappend files [file tail $path] ${width}x$height
    }
    return $files
}

proc good_run {args} {
    set result [plots [good_raw] {*}$args]
    if {[dict get $result code] != 0} {
        error "datasheet_plots.tcl failed: [string trim [dict get $result err]]"
    }
    png_files [dict get $result folder]
}

# Glitch runs of the states 63, 31 and 32 on the timeline of the glitch decks.
# The sequenced run takes each word as LE falls and the unsequenced one as
# LE rises, with a 3.5 dB bump for 2 ns after the edge.
proc glitch_run {words how} {
    set first_edge 10e-9
    set spacing    100e-9
    set width      50e-9
    set step       25e-12
    set stop [expr {$first_edge + ([llength $words] - 1) * $spacing}]
    set times [rawgen::time_axis 0.0 $step [expr {int(round($stop / $step)) + 1}]]
    if {$how eq "sequenced"} {
        set envelope [rawgen::word_envelope $times 0.1 $first_edge $spacing $words $width]
    } else {
        set envelope [rawgen::word_envelope $times 0.1 $first_edge $spacing $words]
        set envelope [lmap time $times amplitude $envelope {
            set since [expr {fmod($time - $first_edge, $spacing)}]
            expr {$time > $first_edge && $since < 2e-9 ? 1.5 * $amplitude : $amplitude}
        }]
    }
    set negated [lmap amplitude $envelope {expr {-$amplitude}}]
    set outputs [list \
        v(out)          [rawgen::enveloped_carrier $times 2e9 $envelope] \
        v(out_opposite) [rawgen::enveloped_carrier $times 2e9 $negated]]
    set constants [rawgen::glitch_constants $first_edge $spacing $width $words]
    rawgen::write [support::path glitch_$how.raw] [list [rawgen::outputs_plot $times $outputs $constants]]
}

# ------------------------------------------------------------------------------
#  Good runs
# ------------------------------------------------------------------------------

test datasheet-plots-good {four figures from the S-parameter runs} -body {
    good_run
} -result {attenuation.png 800x500 error.png 800x500 match.png 800x500 phase.png 800x500}

test datasheet-plots-sweep {model figure added with a sweep} -body {
    good_run --sweep [sweep_csv]
} -result {attenuation.png 800x500 error.png 800x500 match.png 800x500\
    model_sweep.png 800x500 phase.png 800x500}

test datasheet-plots-glitch {glitch figure added with both glitch runs} -body {
    good_run --glitch [glitch_run {63 31 32} sequenced] --unsequenced [glitch_run {63 31 32} unsequenced]
} -result {attenuation.png 800x500 error.png 800x500 glitch.png 800x500 match.png 800x500\
    phase.png 800x500}

# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

test datasheet-plots-missing-raw {absent typical raw file} -body {
    dict get [plots [file join [support::scratch] absent.raw]] err
} -match glob -result {*raw file not found*absent.raw*}

test datasheet-plots-missing-corner {absent corner raw file} -body {
    set result [support::run datasheet_plots.tcl --typical [good_raw] \
        --corner ff_cold=[file join [support::scratch] absent.raw] --run synthetic --out [support::path png]]
    list [dict get $result code] [string match *absent.raw* [dict get $result err]]
} -result {1 1}

test datasheet-plots-garbled {garbled raw file} -body {
    set result [plots [support::damaged [good_raw] garbled]]
    list [dict get $result code] [string match {*not a number*} [dict get $result err]]
} -result {1 1}

test datasheet-plots-missing-state {state 63 absent} -body {
    set plots [lrange [rawgen::state_plots $::bands pad_model] 0 62]
    dict get [plots [rawgen::write [support::path missing.raw] $plots]] err
} -match glob -result {*missing: 63*}

test datasheet-plots-missing-vector {S22 not written} -body {
    set plots {}
    foreach plot [rawgen::state_plots $::bands pad_model] {
        dict set plot vectors [lsearch -all -inline -not -index 0 [dict get $plot vectors] s_2_2]
        lappend plots $plot
    }
    dict get [plots [rawgen::write [support::path nos22.raw] $plots]] err
} -match glob -result {*s_2_2*not found*}

test datasheet-plots-no-gnuplot {gnuplot not on the search path} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [support::path empty]
    file mkdir $::env(PATH)
} -body {
    set result [plots [good_raw]]
    list [dict get $result code] [string match {*gnuplot not found*} [dict get $result err]] \
        [png_files [dict get $result folder]]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {1 1 {}}

test datasheet-plots-glitch-alone {--glitch without --unsequenced} -body {
    set result [plots [good_raw] --glitch [glitch_run {63 31 32} sequenced]]
    list [dict get $result code] [string match {*--glitch and --unsequenced go together*} [dict get $result err]]
} -result {1 1}

test datasheet-plots-unsequenced-alone {--unsequenced without --glitch} -body {
    set result [plots [good_raw] --unsequenced [glitch_run {63 31 32} unsequenced]]
    list [dict get $result code] [string match {*--glitch and --unsequenced go together*} [dict get $result err]]
} -result {1 1}

# The script keeps its scratch folder on a failure, so TMPDIR is pointed
# into the test scratch to have it removed with the rest.
test datasheet-plots-glitch-no-change {glitch run without the change 31 to 32} -setup {
    set saved_tmpdir [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) [support::path tmp]
    file mkdir $::env(TMPDIR)
} -body {
    set result [plots [good_raw] --glitch [glitch_run {63 31 30} sequenced] \
        --unsequenced [glitch_run {63 31 32} unsequenced]]
    list [dict get $result code] [string match {*holds no change 31 to 32*} [dict get $result err]]
} -cleanup {
    if {$saved_tmpdir eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $saved_tmpdir
    }
} -result {1 1}

support::cleanup
cleanupTests
