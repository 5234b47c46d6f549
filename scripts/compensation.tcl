# ==========================================================================
# compensation.tcl   16 dB added phase with and without compensation
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]
set root [file dirname $here]

proc usage {} {
    puts stderr "usage: compensation.tcl NETLIST_DIR OUT_DIR"
    exit 2
}

# Leaf netlists, with or without the compensation of the 16 dB bit's
# sections: CC in the ground branch and the port capacitors MCA and MCB
proc write_cells {netlists path keep_cc} {
    set text ""
    foreach cell {atten_drv atten_0p5 atten_1 atten_2 atten_4 atten_8 atten_8t} {
        set handle [open [file join $netlists $cell.spice]]
        set body [read $handle]
        close $handle
        if {!$keep_cc && $cell eq "atten_8t"} {
            set before [llength [split $body \n]]
            set body [join [lsearch -all -inline -not -regexp -nocase [split $body \n] {^x(cc|mca|mcb)\s}] \n]
            if {[llength [split $body \n]] != $before - 3} {
                error "atten_8t netlist does not hold XCC, XMCA and XMCB once each"
            }
        }
        append text $body \n
    }
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc write_deck {path cells raw} {
    global root env
    set handle [open $path w]
    puts $handle "compensation: states 0 and 32, 1 to 3 GHz, tt"
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $handle ".include $cells"
    puts $handle ".include [file join $root spice atten_top.spice]"
    puts $handle {
.param vdd=1.8
.param state=0
Vsupply vdd 0 {vdd}
Vbit5 p5 0 {vdd*state/32}
Rbit0 d0 0 1k
Rbit1 d1 0 1k
Rbit2 d2 0 1k
Rbit3 d3 0 1k
Rbit4 d4 0 1k
Rbit5 p5 d5 1k
Xdut rfin rfout d0 d1 d2 d3 d4 d5 vdd 0 atten_top
Vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
set filetype=ascii
foreach level 0 32
  alterparam state = $level
  reset
  sp lin 21 1e9 3e9
  let state = 0*frequency + $level}
    puts $handle "  write $raw s_2_1 state"
    puts $handle {  set appendwrite
end
.endc
.end}
    close $handle
}

# Largest added phase of state 32 over the band
proc worst_phase {raw} {
    set table [dict create]
    foreach plot [raw::load $raw] {
        dict set table [metrics::whole_constant $plot state] $plot
    }
    if {[lsort -integer [dict keys $table]] ne {0 32}} {
        error "$raw holds states [dict keys $table], not 0 and 32"
    }
    set reference [raw::complex [dict get $table 0] s_2_1]
    set attenuated [raw::complex [dict get $table 32] s_2_1]
    set worst 0.0
    foreach z $attenuated zref $reference {
        set phase [expr {abs([metrics::relative_phase_deg $z $zref])}]
        if {$phase > $worst} { set worst $phase }
    }
    return $worst
}

if {[llength $argv] != 2} { usage }
lassign $argv netlists out
file mkdir $out

foreach variant {compensated bare} keep {1 0} {
    set cells [file join $out cells_$variant.spice]
    set deck [file join $out $variant.sp]
    set raw [file join $out $variant.raw]
    file delete -force $raw
    write_cells $netlists $cells $keep
    write_deck $deck $cells $raw
    if {[catch {exec ngspice -b $deck > [file join $out $variant.log] 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    puts [metrics::figure phase16_${variant}_deg [worst_phase $raw]]
}
