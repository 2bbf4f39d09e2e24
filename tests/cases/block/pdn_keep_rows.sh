# Deliberate test bug: in a COPY of the project's block scripts (testlib.sh tree_copy), og::pdn
# of block/pdn.tcl keeps the double-height rows in while pdngen runs. That is the hazard the
# real script avoids (pdngen draws VPWR on the VGND lines when those rows come first), so
# the rails gate must fail on a design placed by this copy's flow.
# Usage: bash pdn_keep_rows.sh COPY_DIR (the copy's block/pdn.tcl is changed in place)
set -eu
f=$1/block/pdn.tcl
line='        if {[$site getName] ne [og::r site]} continue'
[ "$(grep -cxF -- "$line" "$f")" = 1 ] || { echo "pdn_keep_rows: $f has no one row filter to change" >&2; exit 1; }
# no row is taken out (every row is skipped), so none is put back either
awk -v line="$line" '$0 == line { print "        continue ;# deliberate test bug: every row stays in for pdngen"; next } { print }' \
    "$f" > "$f.new"
mv "$f.new" "$f"
