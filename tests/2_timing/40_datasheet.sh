#!/usr/bin/env bash
# The committed datasheet of each cell equals the one regenerated from the committed
# Liberty, LEF and schematic; a datasheet with one figure changed is seen as different.
set -u
. "$OG_ROOT/tests/lib.sh"
new=$OG_BUILD/datasheet/$CELL.md
old=$OG_ROOT/cells/$CELL/datasheet.md
[ -s "$new" ] || { bad "no regenerated datasheet"; finish; exit; }
current() { [ -s "$1" ] && [ -s "$2" ] && diff -q "$1" "$2" >/dev/null; }
current "$new" "$old" && ok "datasheet.md is current" || bad "datasheet.md differs from the regenerated one (make datasheet; copy $new)"
sed '0,/| CLK->Q cell_rise (ns) | [0-9.]*/s//| CLK->Q cell_rise (ns) | 9.9999/' "$old" >"$OG_RUN/changed.md"
diff -q "$new" "$OG_RUN/changed.md" >/dev/null && bad "a changed figure went unseen" || ok "a changed figure is seen"
# the currency check itself on broken inputs: a missing, empty or cut regenerated or
# committed datasheet must never read as current
for side in regenerated committed; do
    for k in missing empty cut; do
        a=$OG_RUN/$side.$k.md; rm -f "$a"
        case $k in
            empty) : > "$a" ;;
            cut) head -c $(( $(wc -c < "$old") / 2 )) "$old" > "$a" ;;
        esac
        if [ $side = regenerated ]; then current "$a" "$old"; else current "$new" "$a"; fi \
            && bad "$k $side datasheet read as current" || ok "$k $side datasheet: not current"
    done
done
finish
