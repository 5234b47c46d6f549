# ==============================================================================
#  terms_decks.test  lone device sizes of the terms decks
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. cases meas support.tcl]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Properties of one instance of an xschem sheet, as a dict.
proc instance {sheet name} {
    set text [support::slurp [file join $support::root xschem $sheet]]
    set pattern "\\{name=[string map {[ \\[ ] \\]} $name]\\s(\[^\}\]*)\\}"
    if {![regexp $pattern $text -> body]} {
        error "$name not found in $sheet"
    }
    set properties [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $body] {
        dict set properties $key $value
    }
    return $properties
}

# Parameters of a deck's .param cards, continuation lines included, as a dict.
proc deck_params {deck} {
    card_params [support::slurp [file join $support::root benches $deck]]
}

proc card_params {text} {
    set params [dict create]
    set card ""
    foreach line [split $text \n] {
        if {$card ne "" && [regexp {^\+(.*)$} $line -> more]} {
            append card " $more"
            continue
        }
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $card] {
            dict set params $key $value
        }
        set card ""
        regexp -nocase {^\.param\s+(.*)$} $line -> card
    }
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $card] {
        dict set params $key $value
    }
    return $params
}

# Mismatches between a terms deck and its cell's sheet.
proc compare {deck sheet shunt_name} {
    set params [deck_params $deck]
    set checks [list \
        ms1_w MS1 W  ms1_nf MS1 nf  rg1_l RG1 L  rb1_l RB1 L \
        ms2_w MS2A W  ms2_nf MS2A nf  rg2_l RG2A L  rb2_l RB2A L  r2_w $shunt_name W  r2_l $shunt_name L \
        cc_w CC W  cc_l CC L]
    set wrong {}
    foreach {param name key} $checks {
        if {![dict exists $params $param]} {
            lappend wrong "$param missing"
            continue
        }
        set value [dict get [instance $sheet $name] $key]
        if {[dict get $params $param] != $value} {
            lappend wrong "$param [dict get $params $param], $name $key $value"
        }
    }
    foreach {second first key} {MS2B MS2A W  MS2B MS2A nf  MS2B MS2A L  RG2B RG2A L  RB2B RB2A L} {
        if {[dict get [instance $sheet $second] $key] != [dict get [instance $sheet $first] $key]} {
            lappend wrong "$second $key differs from $first"
        }
    }
    return $wrong
}

# Mismatches between terms_8t.sp and atten_8t.sch in the parts that the
# other sections lack.
proc compare_tracking {deck sheet} {
    set params [deck_params $deck]
    set checks {
        r1_w R1A[4:0] W  r1_l R1A[4:0] L  ms3_w MS3A W  ms3_nf MS3A nf  rg3_l RG3A L  rb3_l RB3 L
        mc_w MCA W  mc_nf MCA nf  rgm_l RGMA L  mp_w MPA W  mp_nf MPA nf  rgp_l RGPA L  rbp_l RBPA L
    }
    set wrong {}
    foreach {param name key} $checks {
        if {![dict exists $params $param]} {
            lappend wrong "$param missing"
            continue
        }
        set value [dict get [instance $sheet $name] $key]
        if {[dict get $params $param] != $value} {
            lappend wrong "$param [dict get $params $param], $name $key $value"
        }
    }
    foreach {second first key} {
        R1B[4:0] R1A[4:0] W  R1B[4:0] R1A[4:0] L  MS3B MS3A W  MS3B MS3A nf  RG3B RG3A L
        MCB MCA W  MCB MCA nf  RGMB RGMA L  MPB MPA W  MPB MPA nf  RGPB RGPA L  RBPB RBPA L
    } {
        if {[dict get [instance $sheet $second] $key] != [dict get [instance $sheet $first] $key]} {
            lappend wrong "$second $key differs from $first"
        }
    }
    return $wrong
}

# ------------------------------------------------------------------------------
#  Decks against sheets
# ------------------------------------------------------------------------------

test terms-deck-cards {parameters on continuation lines, and none after other cards} -body {
    card_params ".param a=1 b=2\n+ c=3\n* sizes\n.param d=4\n+ e=5\nXdut a b cell\n+ f=6\n"
} -result {a 1 b 2 c 3 d 4 e 5}

test terms-deck-8 {terms_8.sp sizes are atten_8's} -body {
    compare terms_8.sp atten_8.sch {R2[3:0]}
} -result {}

test terms-deck-4 {terms_4.sp sizes are atten_4's} -body {
    compare terms_4.sp atten_4.sch {R2[1:0]}
} -result {}

test terms-deck-2 {terms_2.sp sizes are atten_2's} -body {
    compare terms_2.sp atten_2.sch R2
} -result {}

test terms-deck-8t {terms_8t.sp sizes are atten_8t's} -body {
    concat [compare terms_8t.sp atten_8t.sch {R2[2:0]}] [compare_tracking terms_8t.sp atten_8t.sch]
} -result {}

test terms-deck-slip {another cell's deck is caught} -body {
    compare terms_4.sp atten_8.sch {R2[3:0]}
} -result {{ms1_nf 80, MS1 nf 8} {ms2_w 300, MS2A W 640} {ms2_nf 60, MS2A nf 8} {r2_l 1.775, R2[3:0] L 1.500} {cc_w 5.59, CC W 18.26} {cc_l 5.59, CC L 18.26}}

cleanupTests
