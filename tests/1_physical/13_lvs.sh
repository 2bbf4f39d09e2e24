#!/usr/bin/env bash
# netgen LVS of Magic's LVS netlist against the hand-written schematic, with device
# counts. Each layout case in tests/cases/lvs (contact removed, D and SI swapped, SO input
# cut, and the unchanged twin) must give the verdict of its "# expect:" line; the schematic
# cases in tests/cases/lvs/schematic are run by 15_lvs_schematic.sh. A failing case must
# fail for the reason of its "# reason:" line.
set -u
. "$OG_ROOT/tests/lib.sh"
sch=$OG_ROOT/cells/$CELL/$CELL.spice
if "$OG_ROOT/checks/lvs.sh" "$OG_BUILD/cells/$CELL/$CELL.lvs.spice" "$sch" "$CELL" "$OG_RUN/cell.rep"; then
    ok "$CELL: LVS"
else
    bad "$CELL: LVS"
fi
for c in "$OG_ROOT"/tests/cases/lvs/*.tcl; do
    name=$(basename "$c" .tcl); want=$(expect "$c"); d=$OG_RUN/$name
    damage "$c" "$d" || { bad "$name: damaged copy not made"; continue; }
    OG_CELL=$CELL OG_SRC=$d OG_OUT=$d/x $MAGIC "$OG_ROOT/magic/lvs_netlist.tcl" </dev/null >"$d.x.log" 2>&1
    [ -s "$d/x/$CELL.lvs.spice" ] || { bad "$name: no netlist"; continue; }
    if "$OG_ROOT/checks/lvs.sh" "$d/x/$CELL.lvs.spice" "$sch" "$CELL" "$d.rep" >"$d.lvs.txt"; then got=pass; else got=fail; fi
    why=$(sed -n 's/^# reason: *//p' "$c" | head -1)
    if [ "$got" != "$want" ]; then bad "$name: $got, expected $want"
    elif [ "$want" = fail ] && { [ -z "$why" ] || ! grep -q "$why" "$d.lvs.txt"; }; then
        bad "$name: fails, but not for its reason '$why': $(grep -v '^ports\|^devices' "$d.lvs.txt" | tr '\n' ';')"
    else ok "$name: $got${why:+ ($why)}"; fi
done
finish
