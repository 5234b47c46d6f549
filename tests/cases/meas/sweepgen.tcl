# ==============================================================================
#  sweepgen.tcl  synthetic stepped power sweeps for the compression tests
# ==============================================================================

namespace eval sweepgen {
    variable pi [expr {acos(-1.0)}]
}

# Plot text. Vectors is a list of {name type values}, and a vector shorter
# than the first is written with dims=N and padded with zeros, as ngspice
# does.
proc sweepgen::plot_text {plotname vectors} {
    set points [llength [lindex $vectors 0 2]]
    set text ""
    append text "Title: synthetic sweep written by tests/cases/meas/sweepgen.tcl\n"
    append text "Date: Thu Jan  1 00:00:00  1970\n"
    append text "Plotname: $plotname\n"
    append text "Flags: real\n"
    append text "No. Variables: [llength $vectors]\n"
    append text "No. Points: $points\n"
    append text "Variables:\n"
    set slot 0
    foreach vector $vectors {
        lassign $vector name type values
        set dims [expr {[llength $values] < $points ? " dims=[llength $values]" : ""}]
        append text "\t$slot\t$name\t$type$dims\n"
        incr slot
    }
    append text "Values:\n"
    for {set point 0} {$point < $points} {incr point} {
        set lead " $point"
        foreach vector $vectors {
            set values [lindex $vector 2]
            set value [expr {$point < [llength $values] ? [lindex $values $point] : 0.0}]
            append text [format "%s\t%.15e\n" $lead $value]
            set lead ""
        }
        append text "\n"
    }
    return $text
}

# A stepped sweep through a memoryless stage, written as the bench writes
# it: the transient, then the sweep record in a constants plot. Each level
# is held for windows windows of cycles carrier periods. The stage is a
# command prefix called with the instantaneous input. Offsets is a dict of
# level index and a list of per-window gain offsets in dB (the last entry
# holds for the remaining windows), which mimics a level still settling.
# Record is a dict of record vectors to write in place of the computed
# pin_dbm, vsrc_peak, level_end and settle_db, an empty one left out.
proc sweepgen::write {path pins stage args} {
    variable pi
    set carrier 1e9
    set cycles 5
    set windows 3
    set step 10e-12
    set offsets {}
    set name v(out)
    set settle_db 0.01
    set record {}
    foreach {key value} $args {
        switch -- $key {
            -carrier  {set carrier $value}
            -cycles   {set cycles $value}
            -windows  {set windows $value}
            -offsets  {set offsets $value}
            -name     {set name $value}
            -settle   {set settle_db $value}
            -record   {set record $value}
            default   {error "unknown option $key"}
        }
    }
    set window [expr {$cycles / $carrier}]
    set per_window [expr {int(round($window / $step))}]

    set times {0.0}
    set values {0.0}
    set peaks {}
    set ends {}
    set index 1
    set level 0
    foreach pin $pins {
        set peak [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($pin / 10.0))}]
        lappend peaks $peak
        set level_offsets [expr {[dict exists $offsets $level] ? [dict get $offsets $level] : {0.0}}]
        for {set count 0} {$count < $windows} {incr count} {
            set offset_db [lindex $level_offsets [expr {min($count, [llength $level_offsets] - 1)}]]
            set scale [expr {10.0 ** ($offset_db / 20.0)}]
            for {set k 0} {$k < $per_window} {incr k} {
                set time [expr {$index * $step}]
                set input [expr {$peak / 2.0 * sin(2.0 * $pi * $carrier * $time)}]
                lappend times $time
                lappend values [expr {$scale * [{*}$stage $input]}]
                incr index
            }
        }
        lappend ends [lindex $times end]
        incr level
    }

    set computed [dict create pin_dbm $pins vsrc_peak $peaks level_end $ends settle_db [list $settle_db]]
    set vectors {}
    foreach key {pin_dbm vsrc_peak level_end settle_db} {
        set list [expr {[dict exists $record $key] ? [dict get $record $key] : [dict get $computed $key]}]
        if {[llength $list] > 0} {
            lappend vectors [list $key notype $list]
        }
    }
    set text [sweepgen::plot_text "Transient Analysis" \
        [list [list time time $times] [list $name voltage $values]]]
    if {[llength $vectors] > 0} {
        append text [sweepgen::plot_text constants $vectors]
    }
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}
