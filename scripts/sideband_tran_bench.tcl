# ==============================================================================
#  sideband_tran_bench.tcl  sideband estimate and transient copies, side by side
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib metrics.tcl]
source [file join $here lib decks.tcl]

namespace eval bench {
    variable deck benches/sideband_tran.sp

    # Elements of each copy in the deck, left out of the other copy's run
    variable copies {
        rippled {Vrippled Xrippled Vport1 Vport2}
        clean   {Vclean Xclean Vport3 Vport4}
    }

    # The estimate stays on the deck's sparse solver (benches/sideband_tran.sp)
    variable transient_solver klu
}

# Parameters of the deck that signoff sets (--at ripple=0.003), as a dict.
# The deck's own .param lines follow the header, so these are set again last.
proc bench::given_parameters {deck} {
    set channel [open [file join $decks::root $deck] r]
    set text [read $channel]
    close $channel
    set given [dict create]
    foreach {line name} [regexp -all -inline -line -nocase {^\.param\s+(\w+)\s*=} $text] {
        set variable SIGNOFF_[string toupper $name]
        if {[string tolower $name] ne "vdd" && [info exists ::env($variable)]} {
            dict set given $name $::env($variable)
        }
    }
    return $given
}

proc bench::main {arguments} {
    variable deck
    variable copies
    variable transient_solver
    if {[llength $arguments] != 0} {
        error "usage: sideband_tran_bench.tcl (under signoff, with no arguments)"
    }
    set env [decks::environment]
    set run [dict get $env dir]
    set given [bench::given_parameters $deck]
    if {[dict exists $given tight] && [dict get $given tight] != 0} {
        error "tight settings need both copies in one run (signoff/records/sideband_tran_tight.toml)"
    }
    decks::spiceinit $run
    set circuit [list -header [dict get $env header] -netlist [dict get $env netlist]]

    # Clean copy in the background
    set clean [decks::start $deck $run sideband_tran_clean {*}$circuit \
        -drop [dict get $copies rippled] -options $transient_solver \
        -params [dict merge $given {rippled_copy 0 clean_copy 1 estimate 0 transient 1}]]

    # S21 estimate, then the rippled copy
    if {[catch {
        decks::run $deck $run sideband_est {*}$circuit -drop [dict get $copies clean] \
            -params [dict merge $given {rippled_copy 1 clean_copy 0 estimate 1 transient 0}]
        decks::run $deck $run sideband_tran_rippled {*}$circuit \
            -drop [dict get $copies clean] -options $transient_solver \
            -params [dict merge $given {rippled_copy 1 clean_copy 0 estimate 0 transient 1}]
    } message]} {
        decks::stop $clean
        error $message
    }
    decks::finish $clean

    # Figures
    set status [catch {
        exec bash benches/sideband_tran_post.sh [file join $run sideband_tran_rippled.raw] \
            [file join $run sideband_tran_clean.raw] 2>@1
    } output]
    if {$status} {
        error "benches/sideband_tran_post.sh failed: $output"
    }
    return [split [string trimright $output \n] \n]
}

if {[info script] eq $::argv0} {
    metrics::run sideband_tran_bench.tcl bench::main $argv
}
