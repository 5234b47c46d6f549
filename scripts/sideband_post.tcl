# ==============================================================================
#  sideband_post.tcl  supply ripple sideband from S21 at three supplies
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {} "sideband_post.tcl FILE.raw"]
    set plots [raw::load [dict get $options file]]
    if {[llength $plots] != 3} {
        error "three plots expected (low, nominal and high supply), found [llength $plots]"
    }
    set frequencies [metrics::common_frequencies $plots]
    if {[llength $frequencies] != 1} {
        error "one frequency per plot expected, found [llength $frequencies]"
    }

    # order by supply value
    set records {}
    foreach plot $plots {
        lappend records [list [raw::constant $plot vdd] [lindex [raw::complex $plot s_2_1] 0]]
    }
    set records [lsort -real -index 0 $records]
    lassign $records minus nominal plus
    set low  [lindex $minus 0]
    set mid  [lindex $nominal 0]
    set high [lindex $plus 0]
    if {$low == $mid || $mid == $high} {
        error "supply values are not distinct ($low, $mid, $high V)"
    }

    # A lopsided set would turn the difference into a wrong slope.
    if {abs(($mid - $low) - ($high - $mid)) > 0.01 * ($high - $low)} {
        error "supply values are not symmetric about nominal ($low, $mid, $high V)"
    }

    set level [metrics::supply_sideband_dbc [lindex $plus 1] [lindex $minus 1] [lindex $nominal 1]]
    return [list [metrics::figure sideband_dbc $level]]
}

metrics::run sideband_post.tcl main $argv
