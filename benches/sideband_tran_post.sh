#!/bin/bash
# ==============================================================================
#  sideband_tran_post.sh  two-copy transient sideband against the S21 estimate
# ==============================================================================

set -euo pipefail

# Window of the transient in benches/sideband_tran.sp
start=100e-9
periods=1

# Both copies from one run, or each copy from its own
case $# in
    0) transient=("$SIGNOFF_DIR/sideband_tran.raw") ;;
    2) transient=("$1" --clean "$2") ;;
    *)
        echo "usage: sideband_tran_post.sh [RIPPLED.raw CLEAN.raw]" >&2
        exit 1
        ;;
esac

# S21 estimate
estimate_lines=$(tclsh scripts/sideband_post.tcl "$SIGNOFF_DIR/sideband_est.raw")
estimate=$(sed -n 's/^sideband_dbc = \([^ ]*\)$/\1/p' <<< "$estimate_lines")
if [[ -z $estimate ]]; then
    echo "sideband_tran_post.sh: no sideband_dbc in the estimate: $estimate_lines" >&2
    exit 1
fi
echo "sideband_dbc = $estimate"

# Transient sideband and floor
tclsh scripts/sideband_tran_post.tcl "${transient[@]}" \
    --carrier 2e9 --ripple 1e6 --start "$start" --periods "$periods" \
    --estimate "$estimate"
