#!/usr/bin/env bash
# netgen LVS of a Magic LVS netlist against the hand-written schematic. netgen exits 0
# whatever it finds, so the verdict is read from its report: pass only on "Circuits
# match uniquely" with no property errors and nothing that failed to match; and the
# extraction must hold as many nfets and pfets as the schematic (before any merging).
# Usage: lvs.sh LAYOUT.spice SCHEMATIC.spice CELL REPORT
set -u
lay=$1 sch=$2 cell=$3 rep=$4
setup=$PDK_ROOT/$PDK/libs.tech/netgen/sky130A_setup.tcl
[ -f "$setup" ] || { echo "nokit: no netgen setup at $setup"; exit 3; }
netgen -batch lvs "$lay $cell" "$sch $cell" "$setup" "$rep" >"$rep.log" 2>&1
[ -s "$rep" ] || { echo "no netgen report"; tail -5 "$rep.log"; exit 2; }
fail=0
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
