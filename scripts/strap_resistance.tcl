# ==============================================================================
#  strap_resistance.tcl  strap resistance from a port to switch fingers
# ==============================================================================

# Magic's resistance extraction ties each finger terminal into the net
# through the finger's own diffusion contacts (185 ohm a cut in the kit's
# tech file). Every resistor that touches such a terminal is therefore
# taken as part of the finger, and the strap ends at the nodes that those
# resistors leave from. The strap is the resistance from the port node to
# all of those nodes tied together.

namespace eval strap {}

# ------------------------------------------------------------------------------
#  Netlist reading
# ------------------------------------------------------------------------------

proc strap::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)[a-z]*$} $text -> number suffix]
            && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "not a number: '$text'"
}

# Logical lines, with continuations joined and comments dropped
proc strap::cards {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path: continuation before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

proc strap::on_net {node net} {
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# Resistors within the net and the switch's terminals on it
proc strap::read_net {path net gate} {
    set resistors {}
    set terminals [dict create]
    foreach card [strap::cards $path] {
        set words [regexp -all -inline {\S+} $card]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "r"} {
            if {[llength $words] < 4} {
                error "$path: short resistor card: $card"
            }
            lassign $words name node1 node2 text
            if {[strap::on_net $node1 $net] && [strap::on_net $node2 $net]} {
                set ohms [strap::value $text]
                if {!($ohms > 0.0)} {
                    error "$path: resistor $name is $text"
                }
                lappend resistors [list $node1 $node2 $ohms]
            }
        } elseif {$kind eq "x"} {
            set pins {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            set model [lindex $pins end]
            if {[string match -nocase *fet* $model] && [llength $pins] == 5} {
                lassign $pins drain gate_node source
                if {[strap::on_net $gate_node $gate]} {
                    foreach node [list $drain $source] {
                        if {[strap::on_net $node $net]} {
                            dict set terminals $node 1
                        }
                    }
                }
            }
        }
    }
    return [list $resistors [dict keys $terminals]]
}

# ------------------------------------------------------------------------------
#  Network
# ------------------------------------------------------------------------------

# Solves A x = b in place by Gaussian elimination with partial pivoting.
proc strap::solve {matrix rhs} {
    set n [llength $rhs]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best [expr {abs([lindex $matrix $col $col])}]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set size [expr {abs([lindex $matrix $row $col])}]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best < 1e-12} {
            error "the port is not connected to the fingers"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set top [lindex $matrix $col]
        set diagonal [lindex $top $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            set line [lindex $matrix $row]
            for {set k $col} {$k < $n} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset matrix $row $line
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

proc strap::resistance {resistors terminals port} {
    if {[llength $resistors] == 0} {
        error "no wire resistance on net $port"
    }
    if {[llength $terminals] == 0} {
        error "no switch terminal on net $port"
    }
    set is_terminal [dict create]
    foreach node $terminals {
        dict set is_terminal $node 1
    }

    # Finger nodes, and the strap without the fingers' own resistors
    set fingers [dict create]
    set wires {}
    foreach resistor $resistors {
        lassign $resistor node1 node2
        set end1 [dict exists $is_terminal $node1]
        set end2 [dict exists $is_terminal $node2]
        if {$end1 && !$end2} {
            dict set fingers $node2 1
        } elseif {$end2 && !$end1} {
            dict set fingers $node1 1
        } elseif {!$end1 && !$end2} {
            lappend wires $resistor
        }
    }
    dict unset fingers $port
    if {[dict size $fingers] == 0} {
        error "no wire between port $port and the switch terminals"
    }

    # Nodal equations with the finger nodes at 0 V and 1 A into the port
    set index [dict create $port 0]
    foreach resistor $wires {
        foreach node [lrange $resistor 0 1] {
            if {![dict exists $fingers $node] && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    foreach resistor $wires {
        lassign $resistor node1 node2 ohms
        set g [expr {1.0 / $ohms}]
        set i [expr {[dict exists $index $node1] ? [dict get $index $node1] : -1}]
        set j [expr {[dict exists $index $node2] ? [dict get $index $node2] : -1}]
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        }
    }
    set rhs [lrepeat $n 0.0]
    lset rhs 0 1.0
    return [lindex [strap::solve $matrix $rhs] 0]
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

proc strap::main {arguments} {
    set usage "strap_resistance.tcl NETLIST --net PORT --gate GATE"
    set options [dict create]
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word in {--net --gate}} {
            if {[llength $arguments] == 0} {
                error "option $word needs a value\nusage: $usage"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match --* $word]} {
            error "unknown option $word\nusage: $usage"
        } else {
            lappend files $word
        }
    }
    if {[llength $files] != 1 || [dict size $options] != 2} {
        error "usage: $usage"
    }
    set net [dict get $options --net]
    lassign [strap::read_net [lindex $files 0] $net [dict get $options --gate]] resistors terminals
    set ohms [strap::resistance $resistors $terminals $net]
    puts [format "strap_ohm = %.6g" $ohms]
}

if {[catch {strap::main $argv} message]} {
    puts stderr "strap_resistance.tcl: $message"
    exit 1
}
