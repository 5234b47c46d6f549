# ==============================================================================
#  raw.test  ngspice ASCII raw file reader
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]
source [file join $support::scripts lib raw.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc template_raw {deck} {
    set raw [support::path [file rootname [file tail $deck]].raw]
    set text [support::slurp [file join $support::cases $deck]]
    set path [support::path [file rootname [file tail $deck]]]
    set channel [open $path w]
    puts -nonewline $channel [string map [list @RAW@ $raw] $text]
    close $channel
    return [support::ngspice $path $raw]
}

proc batch_raw {} {
    set raw [support::path batch.raw]
    set log [support::path batch.log]
    exec ngspice -b -r $raw [file join $support::cases reader_batch.cir] >$log 2>@1
    return $raw
}

proc write_text {text} {
    set path [support::path text.raw]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error message of a load, or "loaded".
proc load_message {path} {
    if {[catch {raw::load $path} message]} {
        return $message
    }
    return loaded
}

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

set mixed [template_raw reader_mixed.cir.in]
set batch [batch_raw]

set small_plot {Title: small
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 2
Variables:
	0	time	time
	1	v(out)	voltage
Values:
 0	0.000000000000000e+00
	1.000000000000000e+00

 1	1.000000000000000e-09
	-2.500000000000000e-01

}

# ------------------------------------------------------------------------------
#  Files written by ngspice
# ------------------------------------------------------------------------------

test raw-mixed-plots {sp and tran plots appended to one file} -body {
    lmap plot [raw::load $mixed] {list [dict get $plot plotname] [dict get $plot flags] [dict get $plot points]}
} -result {{{SP Analysis} complex 3} {{SP Analysis} complex 3} {{Transient Analysis} real 208}}

test raw-mixed-names {vector names in file order, lower case} -body {
    lmap plot [raw::load $mixed] {dict get $plot names}
} -result {{frequency s_1_1 s_2_1 s_2_2 state} {frequency s_1_1 s_2_1 s_2_2 state} {time v(in) v(out) ripple vdd}}

test raw-mixed-sparams {hand-computed S11 and S21 of the T network} -body {
    lassign [raw::load $mixed] first second
    set checks {}
    foreach {plot s11 s21} [list $first [expr {-1.0 / 39}] [expr {25.0 / 39}] \
            $second [expr {4.0 / 69}] [expr {50.0 / 69}]] {
        foreach value [raw::complex $plot s_1_1] {
            lappend checks [near [lindex $value 0] $s11]
        }
        foreach value [raw::complex $plot s_2_1] {
            lappend checks [near [lindex $value 0] $s21]
        }
    }
    lsort -unique $checks
} -result 1

test raw-mixed-constants {constant vectors from let} -body {
    lassign [raw::load $mixed] first second third
    list [raw::constant $first state] [raw::constant $second state] \
        [raw::constant $third ripple] [raw::constant $third vdd]
} -result {5.0 6.0 0.03 1.8}

test raw-mixed-scalar-padding {scalar let vector cut back to one value} -body {
    llength [raw::vector [lindex [raw::load $mixed] 2] vdd]
} -result 1

test raw-mixed-tran-ratio {divider ratio 50/73 at every point} -body {
    set plot [lindex [raw::load $mixed] 2]
    set worst 0.0
    foreach in [raw::real $plot v(in)] out [raw::real $plot v(out)] {
        set worst [expr {max($worst, abs($out - $in * 50.0 / 73.0))}]
    }
    expr {$worst < 1e-12}
} -result 1

test raw-mixed-frequency-real {real part of a complex scale} -body {
    raw::real [lindex [raw::load $mixed] 0] frequency
} -result {1000000000.0 2000000000.0 3000000000.0}

test raw-batch-format {ngspice -r output with its own index layout} -body {
    set plot [lindex [raw::load $batch] 0]
    set worst 0.0
    foreach in [raw::real $plot v(in)] out [raw::real $plot v(out)] {
        set worst [expr {max($worst, abs($out - $in * 10.0 / 11.0))}]
    }
    list [dict get $plot names] [expr {[dict get $plot points] > 100}] [expr {$worst < 1e-12}]
} -result {{time v(in) v(out) i(v1)} 1 1}

test raw-binary-refused {binary raw file is an error} -body {
    load_message [template_raw reader_binary.cir.in]
} -match glob -result {binary raw file*}

test raw-missing-vector {absent vector named in the error} -body {
    raw::vector [lindex [raw::load $mixed] 0] s_3_1
} -returnCodes error -match glob -result {vector 's_3_1' not found*}

test raw-complex-not-real {imaginary part refused where real data is due} -body {
    set plot [rawgen::sp_plot {1e9} {{0.5 0.1}} {{0 0}} {{0 0}} {}]
    set path [rawgen::write [support::path complex.raw] [list $plot]]
    raw::real [lindex [raw::load $path] 0] s_2_1
} -returnCodes error -match glob -result {*imaginary part*}

test raw-not-constant {varying vector refused as a constant} -body {
    raw::constant [lindex [raw::load $mixed] 2] v(out)
} -returnCodes error -match glob -result {*not constant*}

# ------------------------------------------------------------------------------
#  Damaged files
# ------------------------------------------------------------------------------

test raw-small-plot {hand-written plot reads back} -body {
    set plot [lindex [raw::load [write_text $small_plot]] 0]
    raw::real $plot v(out)
} -result {1.0 -0.25}

test raw-empty {empty file} -body {
    load_message [write_text ""]
} -match glob -result {*empty*}

test raw-blank {file of blank lines} -body {
    load_message [write_text "\n\n  \n"]
} -match glob -result {*empty*}

test raw-missing-file {file that does not exist} -body {
    load_message [file join [support::scratch] no_such.raw]
} -match glob -result {*not found*}

test raw-truncated-mid-number {cut inside the last number} -body {
    load_message [write_text [string range $small_plot 0 end-8]]
} -match glob -result {*truncated*}

test raw-truncated-line {cut at a line end inside the values} -body {
    set text [string range $small_plot 0 [string last "\t-2.5" $small_plot]-1]
    load_message [write_text $text]
} -match glob -result {*truncated*}

test raw-truncated-header {cut inside the variable list} -body {
    set text [string range $small_plot 0 [string first "\t1\tv(out)" $small_plot]-1]
    load_message [write_text $text]
} -match glob -result {*truncated*}

test raw-truncated-ngspice {ngspice file cut at 90 percent} -body {
    load_message [support::damaged $mixed truncated]
} -match glob -result {*truncated*}

test raw-garbled-letter {letter inside a number} -body {
    load_message [write_text [string map {-2.500000000000000e-01 -2.5000x0000e-01} $small_plot]]
} -match glob -result {*not a number*}

test raw-garbled-digits {two decimal points} -body {
    load_message [write_text [string map {-2.500000000000000e-01 -2.50.0000e-01} $small_plot]]
} -match glob -result {*not a number*}

test raw-garbled-nan {nan value} -body {
    load_message [write_text [string map {-2.500000000000000e-01 nan} $small_plot]]
} -match glob -result {*not a number*}

test raw-garbled-overflow {value beyond double range} -body {
    load_message [write_text [string map {-2.500000000000000e-01 1e999} $small_plot]]
} -match glob -result {*out of range*}

test raw-garbled-ngspice {ngspice file with a damaged exponent} -body {
    load_message [support::damaged $mixed garbled]
} -match glob -result {*not a number*}

test raw-count-points-high {point count above the data} -body {
    load_message [write_text [string map {"No. Points: 2" "No. Points: 3"} $small_plot]]
} -match glob -result {*truncated*}

test raw-count-points-low {point count below the data} -body {
    load_message [write_text [string map {"No. Points: 2" "No. Points: 1"} $small_plot]]
} -match glob -result {*count mismatch*}

test raw-count-variables {variable count above the list} -body {
    load_message [write_text [string map {"No. Variables: 2" "No. Variables: 3"} $small_plot]]
} -match glob -result {*variable*}

test raw-count-ngspice {ngspice file with a point count one too high} -body {
    load_message [support::damaged $mixed count]
} -match glob -result {*truncated*}

test raw-point-index {point index out of sequence} -body {
    load_message [write_text [string map [list " 1\t1.000000000000000e-09" " 2\t1.000000000000000e-09"] $small_plot]]
} -match glob -result {*point index*}

test raw-flags-unknown {unknown flag} -body {
    load_message [write_text [string map {"Flags: real" "Flags: real unpadded"} $small_plot]]
} -match glob -result {*unsupported flag*}

test raw-header-unknown {stray line in the header} -body {
    load_message [write_text [string map {"Flags: real" "Flags: real\nsomething odd"} $small_plot]]
} -match glob -result {*unexpected line*}

test raw-header-missing {header without a plot name} -body {
    load_message [write_text [string map {"Plotname: Transient Analysis\n" ""} $small_plot]]
} -match glob -result {*plotname*missing*}

test raw-complex-in-real {complex pair in a real plot} -body {
    load_message [write_text [string map {-2.500000000000000e-01 -2.5e-01,0.0} $small_plot]]
} -match glob -result {*point 1*not a number*}

test raw-real-in-complex {plain number in a complex plot} -body {
    set plot [rawgen::sp_plot {1e9} {{0.5 0.1}} {{0 0}} {{0 0}} {}]
    set path [rawgen::write [support::path complex.raw] [list $plot]]
    set text [string map {5.000000000000000e-01,1.000000000000000e-01 5.0e-01} [support::slurp $path]]
    load_message [write_text $text]
} -match glob -result {*complex value expected*}

test raw-duplicate-vector {vector listed twice} -body {
    load_message [write_text [string map {"	1	v(out)	voltage" "	1	time	voltage"} $small_plot]]
} -match glob -result {*listed twice*}

support::cleanup
cleanupTests
