#!/usr/bin/env bash
# LVS against damaged copies of the schematic (tests/cases/lvs/schematic), each made by
# checks/damage_spice.tcl: one nfet's W or L just past netgen's tolerance and just inside
# it (read from the kit's netgen setup, not retyped), two ports exchanged in the .subckt
# line and the same line wrapped, and the .subckt line removed. Each case must give the
# verdict of its "# expect:" line, and a failing case must fail for the reason of its
# "# reason:" line, so that a copy failing on something else does not count.
set -u
. "$OG_ROOT/tests/lib.sh"
sch=$OG_ROOT/cells/$CELL/$CELL.spice
lay=$OG_BUILD/cells/$CELL/$CELL.lvs.spice
setup=$PDK_ROOT/$PDK/libs.tech/netgen/sky130A_setup.tcl
[ -s "$lay" ] || { bad "no LVS netlist $lay"; finish; exit; }
# the tolerance of sky130_fd_pr__nfet_01v8: the first "tolerance" line of the block that
# lists it
tol() { awk -v p="$1" '
    /^set devices/ { inblk = 0 }
    $1 == "lappend" && $3 == "sky130_fd_pr__nfet_01v8" { inblk = 1 }
    inblk && /tolerance/ { for (i = 1; i <= NF; i++) if ($i == "{" p) { v = $(i + 1); sub("}", "", v); print v; exit } }
' "$setup"; }
tw=$(tol w) tl=$(tol l)
[ -n "$tw" ] && [ -n "$tl" ] || { bad "no nfet tolerance in the netgen setup"; finish; exit; }
ok "netgen tolerance for sky130_fd_pr__nfet_01v8: w $tw, l $tl"
for c in "$OG_ROOT"/tests/cases/lvs/schematic/*.tcl; do
    name=$(basename "$c" .tcl); want=$(expect "$c"); why=$(sed -n 's/^# reason: *//p' "$c" | head -1)
    d=$OG_RUN/$name.spice
    tclsh "$OG_ROOT/checks/damage_spice.tcl" "$c" "$sch" "$d" "$tw" "$tl" >"$OG_RUN/$name.damage.log" 2>&1 \
        && [ -s "$d" ] || { bad "$name: damaged copy not made"; continue; }
    cmp -s "$d" "$sch" && [ "$name" != ports_wrapped ] && { bad "$name: copy equals the schematic"; continue; }
    if "$OG_ROOT/checks/lvs.sh" "$lay" "$d" "$CELL" "$OG_RUN/$name.rep" >"$OG_RUN/$name.txt" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" != "$want" ]; then bad "$name: $got, expected $want"; continue; fi
    if [ "$want" = fail ] && ! grep -q "$why" "$OG_RUN/$name.txt"; then
        bad "$name: fails, but not for '$why': $(tr '\n' ';' <"$OG_RUN/$name.txt")"; continue
    fi
    ok "$name: $got${why:+ ($why)}"
done
finish
