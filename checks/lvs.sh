#!/usr/bin/env bash
# netgen LVS of a Magic LVS netlist against the hand-written schematic, each MOSFET finger
# compared as drawn (checks/netgen_setup.tcl). netgen exits 0
# whatever it finds, so the verdict is read from its report: pass only on "Circuits
# match uniquely" with no property errors and nothing that failed to match; and the
# extraction must hold as many nfets and pfets as the schematic (before any merging);
# and both .subckt lines must list the same ports in the same order. netgen matches the
# top-level pins by name, so a schematic whose .subckt line has two ports exchanged still
# "matches uniquely", while every instance that connects by position (the CDL in a block,
# a bench) would be wired wrong.
# Usage: lvs.sh LAYOUT.spice SCHEMATIC.spice CELL REPORT
set -u
lay=$1 sch=$2 cell=$3 rep=$4
command -v netgen >/dev/null 2>&1 || { echo "missing tool: netgen"; exit 2; }
kitsetup=$PDK_ROOT/$PDK/libs.tech/netgen/sky130A_setup.tcl
[ -f "$kitsetup" ] || { echo "nokit: no netgen setup at $kitsetup"; exit 3; }
# the kit's setup with MOSFET parallel merging off (fingers compared as drawn)
setup=$(dirname "$0")/netgen_setup.tcl
# the port list of CELL's .subckt line, "+" continuations joined
ports() { sed -e ':a' -e 'N' -e '$!ba' -e 's/\n+/ /g' "$1" | awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c {$1 = $2 = ""; $0 = $0; $1 = $1; print; exit}'; }
fail=0
# a netlist cut short (no .ends after the cell's .subckt) is unusable, not a mismatch
for f in "$lay" "$sch"; do
    [ -s "$f" ] || { echo "missing or empty netlist: $f"; exit 2; }
    [ -n "$(ports "$f")" ] || { echo "no .subckt line for $cell in $f"; exit 2; }
    awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c {s = 1} s && tolower($1) == ".ends" {e = 1} END {exit !e}' "$f" \
        || { echo "netlist cut: no .ends after .subckt $cell in $f"; exit 2; }
done
pl=$(ports "$lay") ps=$(ports "$sch")
[ -n "$pl" ] || { echo "no .subckt line for $cell in $lay"; exit 2; }
[ -n "$ps" ] || { echo "no .subckt line for $cell in $sch"; exit 2; }
echo "ports layout    : $pl"
echo "ports schematic : $ps"
[ "$pl" = "$ps" ] || { echo "port order differs between the layout and the schematic"; fail=1; }
netgen -batch lvs "$lay $cell" "$sch $cell" "$setup" "$rep" >"$rep.log" 2>&1
[ -s "$rep" ] || { echo "no netgen report"; tail -5 "$rep.log"; exit 2; }
grep -q "Final result: Circuits match uniquely" "$rep" || { echo "netgen: circuits do not match uniquely"; fail=1; }
grep -q "Property errors were found" "$rep" && { echo "netgen: property errors"; fail=1; }
grep -qi "failed to match" "$rep" && { echo "netgen: something failed to match"; fail=1; }
for m in nfet_01v8 pfet_01v8_hvt; do
    nl=$(grep -c "^X.* sky130_fd_pr__${m} " "$lay")
    ns=$(awk -v m="sky130_fd_pr__$m" 'tolower($1) ~ /^x/ && $6 == m' "$sch" | wc -l)
    echo "devices $m layout $nl schematic $ns"
    [ "$nl" -eq "$ns" ] || { echo "device count differs for $m"; fail=1; }
done
[ $fail -eq 0 ] && echo "lvs pass $cell"
exit $fail
