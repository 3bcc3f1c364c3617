#!/usr/bin/env bash
# Leaf schematic netlister
# xschem writes a symbol's default parameters only on a child's .subckt line,
# so the leaf is netlisted under a one-instance wrapper and its block is cut out.
set -euo pipefail
name=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# make xschem's user folder, which an empty HOME lacks
mkdir -p "${HOME:-/tmp}/.xschem"

# wrap the symbol
printf 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {%s.sym} 0 0 0 0 {name=x1}\n' "$name" > "$work/wrap.sch"

# netlist the wrapper hierarchically
# xschem's exit code is not its verdict (it returns 10 on success), so the netlist itself is checked.
(cd "$work" && xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -n -s -q -x \
  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/xschem" \
  -o "$work" wrap.sch > "$work/xschem.log" 2>&1) || true
[ -s "$work/wrap.spice" ] || { cat "$work/xschem.log" >&2; echo "netlist_leaf: xschem wrote no netlist for $name" >&2; exit 1; }

# cut out the leaf block
awk -v n="$name" '
  tolower($1) == ".subckt" && $2 == n { keep = 1 }
  keep { print }
  keep && tolower($1) == ".ends" { exit }
' "$work/wrap.spice" > "$work/leaf.spice"
grep -qi '^\.ends' "$work/leaf.spice" || { echo "netlist_leaf: no .subckt $name in the xschem netlist" >&2; exit 1; }
{ echo "* $name, netlisted from xschem/$name.sch by scripts/netlist_leaf.sh"; cat "$work/leaf.spice"; } > "$out"
echo "netlisted $name"
