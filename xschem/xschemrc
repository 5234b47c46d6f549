# ==============================================================================
# xschemrc
# xschem setup for the arustep-atten leaf cells
# ==============================================================================

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT must point at the open_pdks install"
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
