# ==============================================================================
#  run_tests.tcl  runs the tcltest files and tallies the cases
# ==============================================================================

set tests_dir [file dirname [file normalize [info script]]]
set misses_file [file join $tests_dir known_misses.txt]

# ------------------------------------------------------------------------------
#  Known misses
# ------------------------------------------------------------------------------

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trimleft $line]]} {
            continue
        }
        set fields [split $line \t]
        set name [string trim [lindex $fields 0]]
        set reason [string trim [join [lrange $fields 1 end] " "]]
        if {$name eq "" || $reason eq ""} {
            close $channel
            error "$path line $number: expected a test name, a tab and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# ------------------------------------------------------------------------------
#  One test file
# ------------------------------------------------------------------------------

# Runs a file in its own tclsh, as tcltest::runAllTests does, and returns a
# dict of case name and outcome (passed, failed or skipped) plus a list of
# problems with the file as a whole.
proc run_file {path} {
    set outcomes [dict create]
    set problems {}
    set status [catch {
        exec [info nameofexecutable] $path -verbose ps 2>@1
    } output options]
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            lappend problems "exited with status [lindex [dict get $options -errorcode] 2]"
        } else {
            lappend problems "could not run: $output"
        }
    }

    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict set outcomes $name passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            dict set outcomes $name skipped
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set outcomes $name failed
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total passed skipped failed]} {
            set summary [list $total $passed $skipped $failed]
        }
    }

    # tally against the tcltest summary
    if {$summary eq ""} {
        lappend problems "no tcltest summary line (the file stopped early)"
    } else {
        set counted [llength [dict keys $outcomes]]
        if {$counted != [lindex $summary 0]} {
            lappend problems "tcltest reports [lindex $summary 0] cases, $counted were seen"
        }
    }
    return [list $outcomes $problems $output]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc main {} {
    global tests_dir misses_file

    set misses [read_misses $misses_file]
    set files [lsort [glob -nocomplain -directory $tests_dir */*.test]]
    if {[llength $files] == 0} {
        error "no test files under $tests_dir"
    }

    set passed 0
    set failed 0
    set missed 0
    set seen [dict create]
    foreach path $files {
        set label [file tail $path]
        lassign [run_file $path] outcomes problems output
        set file_passed 0
        set file_failed 0

        # A broken file counts once, whatever went wrong with it.
        if {[llength $problems] > 0} {
            puts "FAILED  $label: [join $problems {, }]"
            puts [string trimright $output]
            incr failed
            incr file_failed
        }

        dict for {name outcome} $outcomes {
            if {[dict exists $seen $name]} {
                puts "FAILED  $name: name also used in [dict get $seen $name]"
                incr failed
                incr file_failed
                continue
            }
            dict set seen $name $label
            set listed [dict exists $misses $name]
            switch -- $outcome {
                passed {
                    incr passed
                    incr file_passed
                    if {$listed} {
                        puts "FIXED   $name (listed as a known miss, now passes)"
                    }
                }
                default {
                    # A skipped case never ran, so it counts as a failure.
                    if {$listed} {
                        puts "MISS    $name ($outcome): [dict get $misses $name]"
                        incr missed
                    } else {
                        puts "FAILED  $name ($outcome)"
                        incr failed
                        incr file_failed
                    }
                }
            }
        }
        puts [format "%-24s %4d passed, %d failed" $label $file_passed $file_failed]
    }

    # Listed misses that no file defines any more
    dict for {name reason} $misses {
        if {![dict exists $seen $name]} {
            puts "FAILED  $name: listed in known_misses.txt but not found in any test file"
            incr failed
        }
    }

    if {$missed > 0} {
        puts "$missed known misses"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}

if {[catch {main} status]} {
    puts stderr "run_tests.tcl: $status"
    puts "0 passed, 1 failed"
    exit 1
}
exit $status
