#!/usr/bin/env bash
# ==============================================================================
# netlist.sh
# Netlist the xschem leaf cells as SPICE subcircuits
# ==============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cells=$root/xschem
mkdir -p "$1"
outdir=$(cd "$1" && pwd)

case $outdir/ in
  "$cells"/*) echo "netlist.sh: OUTDIR must lie outside $cells" >&2; exit 2 ;;
esac
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ]; then
  echo "netlist.sh: PDK_ROOT must point at an open_pdks install with sky130A" >&2
  exit 2
fi

# Scratch and user state
# xschem is started inside the scratch folder, so any file it drops in the
# working directory stays out of the repository.
scratch=$(mktemp -d "${TMPDIR:-/tmp}/netlist.XXXXXX")
trap 'rm -rf "$scratch"' EXIT
if [ -z "${HOME:-}" ]; then
  HOME=$scratch/home
  export HOME
fi
mkdir -p "$HOME/.xschem"

# Batch settings
# The bespice listener is switched off because concurrent runs would race
# for its TCP port.
settings='set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1;'
settings+=' set lvs_netlist 0; set spiceprefix 1'

# Ports of one symbol, in pin order
symbol_ports() {
  sed -n 's/^B 5 .*{.*name=\([^ }]*\).*/\1/p' "$1" | tr '\n' ' ' | sed 's/ $//'
}

# Ports of the .subckt line, continuation lines included
subckt_ports() {
  awk -v cell="$2" '
    found && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    found { exit }
    tolower($1) == ".subckt" && $2 == cell { found = 1; line = $0 }
    END {
      n = split(line, field, " ")
      out = ""
      for (i = 3; i <= n; i++) {
        if (field[i] ~ /=/) break
        out = out (out == "" ? "" : " ") field[i]
      }
      print out
    }' "$1"
}

# Nets that reach fewer than two device pins, ports excepted
dangling_nets() {
  awk -v ports="$2" '
    function flush(   n, i, last, field) {
      if (line == "") return
      n = split(line, field, " ")
      last = 0
      for (i = 2; i <= n; i++) {
        if (field[i] ~ /=/) break
        last = i
      }
      for (i = 2; i < last; i++) pins[field[i]]++
      line = ""
    }
    /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    { flush() }
    /^[A-Za-z]/ { line = $0 }
    END {
      flush()
      split(ports, list, " ")
      for (i in list) port[list[i]] = 1
      for (net in pins) if (pins[net] < 2 && !(net in port)) print net
    }' "$1"
}

# Cells
count=0
failed=0
for schematic in "$cells"/*.sch; do
  [ -e "$schematic" ] || continue
  cell=$(basename "$schematic" .sch)
  symbol=$cells/$cell.sym
  [ -f "$symbol" ] || continue
  count=$((count + 1))
  netlist=$outdir/$cell.spice
  log=$scratch/$cell.log
  rm -f "$netlist"

  if ! (cd "$scratch" && xschem -n -s -q -x -r --rcfile "$cells/xschemrc" \
          --tcl "$settings" -o "$outdir" "$schematic") >"$log" 2>&1; then
    echo "$cell: xschem failed" >&2
    cat "$log" >&2
    failed=$((failed + 1))
    continue
  fi
  if grep -Eiq 'error|warning|not found|missing|unconnected' "$log"; then
    echo "$cell: xschem reported problems" >&2
    grep -Ei 'error|warning|not found|missing|unconnected' "$log" >&2
    failed=$((failed + 1))
    continue
  fi
  if [ ! -s "$netlist" ]; then
    echo "$cell: no netlist written to $netlist" >&2
    failed=$((failed + 1))
    continue
  fi
  if ! grep -Eiq "^\.subckt[[:space:]]+$cell([[:space:]]|\$)" "$netlist"; then
    echo "$cell: netlist has no .subckt $cell line" >&2
    failed=$((failed + 1))
    continue
  fi
  if ! grep -Eiq '^\.ends([[:space:]]|$)' "$netlist"; then
    echo "$cell: netlist has no .ends line" >&2
    failed=$((failed + 1))
    continue
  fi
  if grep -q 'IS MISSING' "$netlist"; then
    echo "$cell: netlist has missing symbols" >&2
    failed=$((failed + 1))
    continue
  fi

  expected=$(symbol_ports "$symbol")
  actual=$(subckt_ports "$netlist" "$cell")
  if [ -z "$expected" ] || [ "$expected" != "$actual" ]; then
    echo "$cell: port order differs from $cell.sym" >&2
    echo "  symbol:  $expected" >&2
    echo "  netlist: $actual" >&2
    failed=$((failed + 1))
    continue
  fi
  dangling=$(dangling_nets "$netlist" "$actual")
  if [ -n "$dangling" ]; then
    echo "$cell: nets with a single pin: $(echo $dangling)" >&2
    failed=$((failed + 1))
    continue
  fi
  echo "$cell: $netlist ($actual)"
done

# Summary
if [ "$count" -eq 0 ]; then
  echo "netlist.sh: no schematic with a symbol in $cells" >&2
  exit 1
fi
if [ "$failed" -ne 0 ]; then
  echo "netlist.sh: $failed of $count cells failed" >&2
  exit 1
fi
echo "netlist.sh: $count cells netlisted into $outdir"
