#!/usr/bin/env bash
# usage: tools/netlist.sh SCH OUT (LVS subcircuit of an xschem schematic)
set -eu

sch=$1
out=$2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2

rm -f "$out"
if [ ! -f "$sch" ]; then
  echo "netlist.sh: no schematic $sch" >&2
  exit 1
fi

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# Without ~/.xschem, xschem can exit 1 and write no netlist.
mkdir -p "$HOME/.xschem"

# Undo stays in memory, because runs that start in the same second can
# collide on their undo files on disk.
if ! xschem -n -s -q -x -r \
    --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set lvs_netlist 1' \
    -o "$tmp" -N cell.spice "$sch" >"$tmp/xschem.log" 2>&1; then
  cat "$tmp/xschem.log" >&2
  echo "netlist.sh: xschem failed on $sch" >&2
  exit 1
fi

# Drop sch_path, which holds the absolute path of the checkout.
{
  echo "* written by xschem from $(basename "$sch")"
  grep -v sch_path "$tmp/cell.spice"
} >"$tmp/out.spice"

if ! grep -q '^\.subckt ' "$tmp/out.spice"; then
  echo "netlist.sh: no .subckt line for $sch" >&2
  exit 1
fi
mv "$tmp/out.spice" "$out"
