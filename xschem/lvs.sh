#!/usr/bin/env bash
# usage: xschem/lvs.sh SCHEMATIC OUTDIR
# Netlists an xschem view of the core and compares it with cells/bustle_delta.spice in Netgen.
set -euo pipefail
schematic=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"

# NETLISTS
# Netgen does not read the cells' trailing comments, so both sides get the same stripped copy
# of the leaf cells, and only the top level differs.
HOME=${HOME:-/tmp} xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" -o "$out" -N bustle_delta.spice "$schematic" > "$out/xschem.log" 2>&1
test -s "$out/bustle_delta.spice" || { echo "lvs.sh: xschem wrote no netlist, see $out/xschem.log"; exit 1; }
sed -e 's/[$;].*$//' "$root"/cells/{bias,frontend,comparator,commutator,pulsegen}.spice > "$out/cells.spice"
{ cat "$out/cells.spice"; grep -v '^\.include' "$out/bustle_delta.spice"; } > "$out/schematic.spice"
{ cat "$out/cells.spice"; sed -e 's/[$;].*$//' "$root/cells/bustle_delta.spice"; } > "$out/reference.spice"

# COMPARISON
rm -f "$out/lvs.out"
netgen -batch lvs "$out/schematic.spice bustle_delta" "$out/reference.spice bustle_delta" \
  "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$out/lvs.out" > "$out/netgen.log" 2>&1
if grep -q '^Final result: Circuits match uniquely\.' "$out/lvs.out" 2>/dev/null; then
  echo "xschem view matches cells/bustle_delta.spice"
else
  echo "lvs.sh: the xschem view does not match cells/bustle_delta.spice, see $out/lvs.out"
  exit 1
fi
