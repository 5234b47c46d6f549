# ==============================================================================
#  glitch_bench.tcl  sequenced and unsequenced state changes, side by side
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]
source [file join $here lib decks.tcl]

namespace eval bench {
    # Deck, the prefix of its figures, and the corners it runs at. The
    # unsequenced changes are a datasheet figure with no limit, so they run
    # at the typical corner alone, which saves about 1,200 s of CPU a run.
    variable decks {
        glitch             glitch             *
        glitch_unsequenced glitch_unsequenced tt
    }
    variable carrier 2e9
}

proc bench::main {arguments} {
    variable decks
    variable carrier
    if {[llength $arguments] != 0} {
        error "usage: glitch_bench.tcl (under signoff, with no arguments)"
    }
    set env [decks::environment]
    set run [dict get $env dir]
    decks::spiceinit $run
    set circuit [list -header [dict get $env header] -netlist [dict get $env netlist]]

    # Decks of this corner at once, one thread each
    set corner [dict get $env corner]
    set chosen {}
    foreach {deck prefix corners} $decks {
        if {[string match $corners $corner]} {
            lappend chosen $deck $prefix
        }
    }
    set handles {}
    foreach {deck prefix} $chosen {
        lappend handles [decks::start benches/$deck.sp $run $deck {*}$circuit]
    }
    set problems {}
    foreach handle $handles {
        if {[catch {decks::finish $handle} message]} {
            lappend problems $message
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }

    # Figures
    set lines {}
    foreach {deck prefix} $chosen {
        set status [catch {
            exec tclsh [file join $decks::root scripts glitch_post.tcl] [file join $run $deck.raw] \
                --carrier $carrier --prefix $prefix --opposite v(out_opposite) 2>@1
        } output]
        if {$status} {
            error "glitch_post.tcl failed on $deck.raw: $output"
        }
        lappend lines {*}[split [string trimright $output \n] \n]
    }
    return $lines
}

if {[info script] eq $::argv0} {
    metrics::run glitch_bench.tcl bench::main $argv
}
