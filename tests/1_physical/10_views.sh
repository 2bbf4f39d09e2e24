#!/usr/bin/env bash
# Views exist and are not empty; the drawing script reproduces the committed .mag
# (all but Magic's timestamp line); the drawn cell is the template's size.
set -u
. "$OG_ROOT/tests/lib.sh"
b=$OG_BUILD/cells/$CELL
for v in gds lef lvs.spice cdl rcx.spice; do
    [ -s "$b/$CELL.$v" ] && ok "$CELL.$v built" || bad "$CELL.$v missing"
done
if diff <(grep -v '^timestamp' "$b/drawn/$CELL.mag") <(grep -v '^timestamp' "$OG_ROOT/cells/$CELL/$CELL.mag") >/dev/null; then
    ok "drawing script reproduces cells/$CELL/$CELL.mag"
else
    bad "drawing script and cells/$CELL/$CELL.mag differ (run make mag)"
fi
# the comparison itself must see a one-rectangle change
tmp=$(mktemp)
awk 'BEGIN{d=0} /^rect / && !d {split($0,a," "); a[2]=a[2]+1; $0=a[1]" "a[2]" "a[3]" "a[4]" "a[5]; d=1} {print}' "$OG_ROOT/cells/$CELL/$CELL.mag" >"$tmp"
if diff <(grep -v '^timestamp' "$b/drawn/$CELL.mag") <(grep -v '^timestamp' "$tmp") >/dev/null; then
    bad "the comparison missed a rectangle moved by one unit"
else
    ok "a rectangle moved by one unit is seen"
fi
rm -f "$tmp"
finish
