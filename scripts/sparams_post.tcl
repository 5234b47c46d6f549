# ==============================================================================
#  sparams_post.tcl  band figures of all attenuator states
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib raw.tcl]
source [file join $here lib metrics.tcl]

proc main {arguments} {
    set options [metrics::parse_command_line $arguments {--lsb number 0.5} \
        "sparams_post.tcl FILE.raw \[--lsb DB\]"]
    set vectors [metrics::state_sparams [raw::load [dict get $options file]]]
    set figures [metrics::band_figures [dict get $vectors s21] [dict get $vectors s11] \
        [dict get $vectors s22] [dict get $vectors frequencies] [dict get $options --lsb]]

    set lines {}
    dict for {name value} $figures {
        lappend lines [metrics::figure $name $value]
    }
    return $lines
}

metrics::run sparams_post.tcl main $argv
