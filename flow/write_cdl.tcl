# ==============================================================================
#  write_cdl.tcl  routed atten_ctrl as CDL against the kit's masters
# ==============================================================================

read_db $::env(CTRL_ODB)
write_cdl -masters $::env(CTRL_MASTERS) $::env(CTRL_CDL)
