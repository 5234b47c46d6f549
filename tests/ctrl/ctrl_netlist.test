# ==============================================================================
#  ctrl_netlist.test  routed atten_ctrl as transistors against its RTL
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

set ctrl_cases [file join $support::root tests cases ctrl]
set netlist    [file join $support::root build flow atten_ctrl.spice]
set vectors    [file join $ctrl_cases netlist_word.vec]
set testbench  [file join $ctrl_cases netlist_word_tb.sv]
set rtl        [file join $support::root rtl atten_ctrl.sv]

set vdd        1.8
set edge_ns    0.2
set load_ff    5
set inputs     {sclk sdi le ps rstn p0 p1 p2 p3 p4 p5}
set outputs    {d0 d1 d2 d3 d4 d5 sdo}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# The netlist is a product of make flow. Its absence is a failure.
proc require_netlist {} {
    if {![file exists $::netlist]} {
        error "build/flow/atten_ctrl.spice is missing (run make flow)"
    }
}

proc kit_path {args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A {*}$args
}

# Returns a dict with drives (signal to a list of time and value, p split
# into p0 to p5), samples (times in ns) and end (ns).
proc read_vectors {path} {
    set drives [dict create]
    set samples {}
    set end ""
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lassign $line time signal value
        switch -- $signal {
            sample { lappend samples $time }
            end    { set end $time }
            p {
                if {![regexp {^[01]{6}$} $value]} {
                    close $channel
                    error "$path line $number: p takes six binary digits"
                }
                foreach bit {5 4 3 2 1 0} digit [split $value ""] {
                    dict lappend drives p$bit [list $time $digit]
                }
            }
            default { dict lappend drives $signal [list $time $value] }
        }
    }
    close $channel
    if {$end eq ""} {
        error "$path has no end line"
    }
    dict create drives $drives samples $samples end $end
}

# A PWL source whose value holds until each change and then ramps over
# edge_ns.
proc pwl_source {signal changes} {
    set points {}
    set level ""
    foreach change $changes {
        lassign $change time value
        set volts [expr {$value ? $::vdd : 0.0}]
        if {$level eq ""} {
            lappend points 0 $volts
        } elseif {$volts != $level} {
            lappend points ${time}n $level [expr {$time + $::edge_ns}]n $volts
        }
        set level $volts
    }
    return "V$signal $signal 0 PWL([join $points])"
}

proc sample_name {time output} {
    return s${time}_$output
}

proc write_deck {path stimulus} {
    set lines [list "* netlist_word  routed atten_ctrl, two serial words at tt"]
    lappend lines ".lib [kit_path libs.tech ngspice sky130.lib.spice] tt"
    lappend lines ".include $::netlist"
    lappend lines "" "Vvdd vdd 0 $::vdd" "Vvss vss 0 0"
    foreach signal $::inputs {
        if {![dict exists $stimulus drives $signal]} {
            error "the vectors never drive $signal"
        }
        lappend lines [pwl_source $signal [dict get $stimulus drives $signal]]
    }
    lappend lines "" "Xctrl sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn d0 d1 d2 d3 d4 d5 vdd vss atten_ctrl"
    foreach output $::outputs {
        lappend lines "C$output $output 0 ${::load_ff}f"
    }
    lappend lines "" ".control" "set num_threads=1"
    lappend lines "tran 1n [dict get $stimulus end]n"
    foreach time [dict get $stimulus samples] {
        foreach output $::outputs {
            lappend lines "meas tran [sample_name $time $output] find v($output) at=${time}n"
        }
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Logic level of a voltage, x between 10 and 90 percent of the supply
proc level {volts} {
    if {$volts > 0.9 * $::vdd} {
        return 1
    } elseif {$volts < 0.1 * $::vdd} {
        return 0
    }
    return x
}

# Samples as lines "TIME d=D5..D0 sdo=SDO", from the transistor netlist
proc netlist_samples {} {
    require_netlist
    set stimulus [read_vectors $::vectors]
    set run [support::path netlist_word]
    file mkdir $run
    set deck [file join $run netlist_word.sp]
    set log [file join $run netlist_word.log]
    write_deck $deck $stimulus

    # signoff's own start-up settings, without which ngspice spends minutes
    # expanding the kit's transistor subcircuits
    set channel [open [file join $run .spiceinit] w]
    puts $channel [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set numdgt=10" "set ngbehavior=hsa"} \n]
    close $channel

    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    if {$status} {
        error "ngspice failed (log in $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:).*$} $text error_line]} {
        error "ngspice: $error_line (log in $log)"
    }

    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(s\d+_\w+)\s*=\s*(\S+)} $text] {
        dict set found [string tolower $name] $value
    }
    set result {}
    foreach time [dict get $stimulus samples] {
        set bits [dict create]
        foreach output $::outputs {
            set name [string tolower [sample_name $time $output]]
            if {![dict exists $found $name]} {
                error "no figure $name in $log"
            }
            dict set bits $output [level [dict get $found $name]]
        }
        set word [join [lmap bit {5 4 3 2 1 0} {dict get $bits d$bit}] ""]
        lappend result "$time d=$word sdo=[dict get $bits sdo]"
    }
    return $result
}

# The same samples from Icarus and the RTL
proc rtl_samples {} {
    set image [support::path netlist_word.vvp]
    if {[catch {exec iverilog -g2012 -o $image $::testbench $::rtl} message]} {
        error "iverilog: $message"
    }
    if {[catch {exec vvp -n $image +vectors=$::vectors} output]} {
        error "vvp: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[string match ERROR* $line]} {
            error "testbench: $line"
        }
        if {[regexp {^sample (\d+) (d=\S+ sdo=\S+)$} $line -> time fields]} {
            lappend result "$time $fields"
        }
    }
    return $result
}

# Nets reached from the ports through buffers and inverters
proc driven_from {instances ports} {
    set reached $ports
    set grown 1
    while {$grown} {
        set grown 0
        foreach instance $instances {
            lassign $instance name cell nets
            if {![regexp {__(clk)?(buf|inv)_\d+$|__clkdlybuf|__dlygate|__dlymetal} $cell]} {
                continue
            }
            set output [lindex $nets end]
            if {[lindex $nets 0] in $reached && $output ni $reached} {
                lappend reached $output
                set grown 1
            }
        }
    }
    return $reached
}

# Instances of the netlist as name, cell and nets
proc netlist_instances {} {
    require_netlist
    set channel [open $::netlist r]
    set instances {}
    foreach line [split [read $channel] \n] {
        if {[string match {[Xx]*} $line]} {
            lappend instances [list [lindex $line 0] [lindex $line end] [lrange $line 1 end-1]]
        }
    }
    close $channel
    return $instances
}

# ------------------------------------------------------------------------------
#  Reference run
# ------------------------------------------------------------------------------

# Guards the comparison below against vectors that show nothing: the RTL
# applies 63 after reset, then 19 (010011), 59 (19 | 42) while LE is high,
# and 42 (101010), and SDO shifts out 0 1 0 0 1 1.
test ctrl-netlist-rtl-words {RTL run of the vectors shows both words} -body {
    set samples [rtl_samples]
    list [lindex $samples 0] [lindex $samples 10] [lindex $samples 18] [lindex $samples 19] \
        [lmap index {8 12 13 14 15 16} {string index [lindex $samples $index] end}]
} -result {{15 d=111111 sdo=1} {415 d=010011 sdo=0} {735 d=111011 sdo=1} {775 d=101010 sdo=1} {0 1 0 0 1 1}}

# ------------------------------------------------------------------------------
#  Transistor netlist
# ------------------------------------------------------------------------------

test ctrl-netlist-ports {top subcircuit and its port order} -body {
    require_netlist
    set channel [open $::netlist r]
    set header [lsearch -inline -regexp [split [read $channel] \n] {^\.subckt }]
    close $channel
    set header
} -result {.subckt atten_ctrl sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn d0 d1 d2 d3 d4 d5 vdd vss}

# Each flip-flop must list its nets in the kit's order: clock, data, reset
# or set, VGND VNB VPB VPWR, Q. A Verilog order (Q first, VPWR before VGND)
# simulates without a warning, so the clock and reset positions are traced
# back to their ports.
test ctrl-netlist-flop-order {flip-flops carry their nets in the kit's order} -body {
    set instances [netlist_instances]
    set clocks [driven_from $instances {sclk le}]
    set resets [driven_from $instances {rstn}]
    set faults {}
    set count 0
    foreach instance $instances {
        lassign $instance name cell nets
        if {![regexp {__df(rt|st)(p|n)_\d+$} $cell]} {
            continue
        }
        incr count
        lassign $nets clock data reset vgnd vnb vpb vpwr q
        if {[llength $nets] != 8} {
            lappend faults "$name has [llength $nets] nets"
        } elseif {$clock ni $clocks} {
            lappend faults "$name: $clock at CLK is no clock net"
        } elseif {$reset ni $resets} {
            lappend faults "$name: $reset at the reset pin is not driven from rstn"
        } elseif {[list $vgnd $vnb $vpb $vpwr] ne {vss vss vdd vdd}} {
            lappend faults "$name: supplies $vgnd $vnb $vpb $vpwr"
        } elseif {$data in [concat $clocks $resets {vdd vss}] || $q in [concat $clocks $resets {vdd vss}]} {
            lappend faults "$name: D $data or Q $q is on a clock, reset or supply"
        }
    }
    list $count $faults
} -result {25 {}}

test ctrl-netlist-word {two serial words: netlist at tt matches the RTL} -body {
    set netlist [netlist_samples]
    set reference [rtl_samples]
    if {$netlist eq $reference} {
        set outcome match
    } else {
        set outcome {}
        foreach got $netlist want $reference {
            if {$got ne $want} {
                lappend outcome "netlist {$got} rtl {$want}"
            }
        }
    }
    set outcome
} -result match

support::cleanup
cleanupTests
