# Harness of the block's damaged cases, not a bug itself: writes a COPY of block/check.tcl
# that applies one deliberate test bug (a damage script of this folder) to the design right
# after read_db, so that the gates run on the damaged database; block/check.tcl has no
# switch for this. The copy reads the project's block scripts (its "here" is the project's
# block folder), and the damage script is named by its full path.
# Usage: bash check_copy.sh BLOCK_DIR CASE.tcl COPY.tcl; exit 1 when the copy cannot be made.
set -eu
block=$(cd "$1" && pwd); case=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); copy=$3
[ -s "$block/check.tcl" ] && [ -s "$case" ] || { echo "check_copy: no $block/check.tcl or $case" >&2; exit 1; }
# each of the two edits must apply exactly once, or the copy is not made
[ "$(grep -c '^set here \[file dirname \[info script\]\]$' "$block/check.tcl")" = 1 ] &&
    [ "$(grep -c '^read_db ' "$block/check.tcl")" = 1 ] ||
    { echo "check_copy: block/check.tcl no longer has one 'set here' and one 'read_db' line" >&2; exit 1; }
awk -v here="$block" -v case="$case" '
    /^set here \[file dirname \[info script\]\]$/ { print "set here {" here "}"; next }
    /^read_db / { print; print "# deliberate test bug, applied to this copy only:"; print "source {" case "}"; next }
    { print }' "$block/check.tcl" > "$copy"
