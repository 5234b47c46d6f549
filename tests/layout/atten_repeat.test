# ==============================================================================
#  atten_repeat.test  two builds of the drawn cells, compared
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Runs a layout script in its own folder, as make layout does, and returns
# the GDS that it writes.
proc build {cell folder} {
    set root $support::root
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout $cell.tcl] \
            </dev/null >$cell.log 2>@1
    } message]
    cd $here
    set gds [file join $folder $cell.gds]
    if {$status || ![file exists $gds] || [file size $gds] == 0} {
        error "layout/$cell.tcl wrote no GDS ($message), see [file join $folder $cell.log]"
    }
    return $gds
}

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# GDS records as a list of type and body, with the dates of BGNLIB and
# BGNSTR blanked because every build stamps its own.
proc gds_records {path} {
    set data [bytes $path]
    set records {}
    set at 0
    set size [string length $data]
    while {$at < $size} {
        if {$at + 4 > $size || ![binary scan $data @${at}Sucu length type] || $length < 4} {
            error "$path: no GDS record at byte $at"
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        if {$type in {1 5}} {
            set body [string repeat \0 [string length $body]]
        }
        lappend records [list $type $body]
        incr at $length
        if {$type == 4} {
            return $records
        }
    }
    error "$path: no ENDLIB record"
}

proc same_gds {first second} {
    expr {[gds_records $first] eq [gds_records $second] ? "same" : "different"}
}

# signoff extracts build/layout/atten_8.gds, so each build takes that place
# in turn, and the file that stood there is put back afterwards.
proc extract_each {builds} {
    set root $support::root
    foreach built {build/layout/atten_8.gds build/xschem/atten_8.spice} {
        if {![file exists [file join $root $built]]} {
            error "$built is missing (run make netlist layout)"
        }
    }
    set placed [file join $root build layout atten_8.gds]
    set kept [support::path atten_8_kept.gds]
    set netlist [file join $root build extracted atten_8.spice]
    set texts {}
    file rename $placed $kept
    set here [pwd]
    try {
        cd $root
        foreach gds $builds {
            file copy -force $gds $placed
            file delete $netlist
            if {[catch {exec signoff extract signoff/atten_core.toml atten_8 2>@1} output]} {
                error "signoff extract failed: $output"
            }
            if {![file exists $netlist]} {
                error "signoff extract wrote no $netlist"
            }
            lappend texts [support::slurp $netlist]
        }
    } finally {
        cd $here
        file rename -force $kept $placed
    }
    return $texts
}

foreach cell {atten_8 atten_8t atten_drv} {
    foreach copy {1 2} {
        set gds($cell,$copy) [build $cell [support::path build_$copy]]
    }
}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

test repeat-gds-atten-8 {two builds of atten_8 write the same GDS but for its dates} -body {
    same_gds $gds(atten_8,1) $gds(atten_8,2)
} -result same

test repeat-gds-atten-8t {two builds of atten_8t write the same GDS but for its dates} -body {
    same_gds $gds(atten_8t,1) $gds(atten_8t,2)
} -result same

test repeat-gds-atten-drv {two builds of atten_drv write the same GDS but for its dates} -body {
    same_gds $gds(atten_drv,1) $gds(atten_drv,2)
} -result same

test repeat-extraction-atten-8 {two builds of atten_8 extract to the same netlist} -body {
    lassign [extract_each [list $gds(atten_8,1) $gds(atten_8,2)]] first second
    if {$first eq ""} {
        error "empty netlist"
    }
    expr {$first eq $second ? "same" : "different"}
} -result same

# ------------------------------------------------------------------------------
#  GDS reader
# ------------------------------------------------------------------------------

# Byte offset of the first record of a type
proc record_at {data type} {
    set at 0
    while {[binary scan $data @${at}Sucu length found] == 2 && $length >= 4} {
        if {$found == $type} {
            return $at
        }
        incr at $length
    }
    error "no record of type $type"
}

# Copy of a GDS with one byte of the first record of a type raised by one
proc altered {source type offset name} {
    set data [bytes $source]
    set at [expr {[record_at $data $type] + $offset}]
    binary scan $data @${at}cu value
    set byte [binary format cu [expr {($value + 1) % 256}]]
    write_bytes [support::path $name] [string replace $data $at $at $byte]
}

test repeat-gds-dates {GDS files that differ only in their dates are the same} -body {
    set path [altered $gds(atten_drv,1) 1 5 redated.gds]
    list [string equal [bytes $path] [bytes $gds(atten_drv,1)]] [same_gds $path $gds(atten_drv,1)]
} -result {0 same}

test repeat-gds-cell-name {a renamed cell makes two GDS files differ} -body {
    same_gds [altered $gds(atten_drv,1) 6 4 renamed.gds] $gds(atten_drv,1)
} -result different

test repeat-gds-shape {a moved shape makes two GDS files differ} -body {
    same_gds [altered $gds(atten_drv,1) 16 7 moved.gds] $gds(atten_drv,1)
} -result different

test repeat-gds-truncated {a GDS cut short is refused} -body {
    set path [write_bytes [support::path truncated.gds] [string range [bytes $gds(atten_drv,1)] 0 999]]
    same_gds $path $gds(atten_drv,1)
} -returnCodes error -match glob -result {*no * record*}

test repeat-gds-missing {a GDS that is not there is refused} -body {
    same_gds [support::path absent.gds] $gds(atten_drv,1)
} -returnCodes error -match glob -result {*no such file*}

support::cleanup
cleanupTests
