#!/usr/bin/env bash
# The committed datasheet of each cell equals the one regenerated from the committed
# Liberty, LEF and schematic; a datasheet with one figure changed is seen as different.
set -u
. "$OG_ROOT/tests/lib.sh"
new=$OG_BUILD/datasheet/$CELL.md
old=$OG_ROOT/cells/$CELL/datasheet.md
[ -s "$new" ] || { bad "no regenerated datasheet"; finish; exit; }
diff -q "$new" "$old" >/dev/null && ok "datasheet.md is current" || bad "datasheet.md differs from the regenerated one (make datasheet; copy $new)"
sed '0,/| CLK->Q cell_rise (ns) | [0-9.]*/s//| CLK->Q cell_rise (ns) | 9.9999/' "$old" >"$OG_RUN/changed.md"
diff -q "$new" "$OG_RUN/changed.md" >/dev/null && bad "a changed figure went unseen" || ok "a changed figure is seen"
finish
