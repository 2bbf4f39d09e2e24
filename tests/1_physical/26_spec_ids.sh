#!/usr/bin/env bash
# The one list: every id of the specification (its copy tests/fixtures/SPEC.md, made by
# `make fixtures`) is either built and passing, with the tests that show it named in
# tests/spec_built.txt (tests/run fails if one of them fails), or a row of UNMET.md; never
# both, never neither, and neither file names an id the specification lacks
# (tests/spec_ids.py). Cases on copies: a listed row dropped, an id both built and listed, an
# unknown id on either side, a built id naming a missing test, the specification emptied,
# cut, or with an id twice must each fail.
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; S=$R/tests/fixtures/SPEC.md; B=$R/tests/spec_built.txt; U=$R/UNMET.md
cd "$OG_RUN"
run() { python3 "$R/tests/spec_ids.py" "$1" "$2" "$3" "$R/tests"; }
out=$(run "$S" "$B" "$U"); rc=$?
echo "$out" | tail -5
[ $rc -eq 0 ] && ok "every id of the specification built or listed" || bad "spec ids: exit $rc"
want() {  # LABEL RC PATTERN SPEC BUILT UNMET
    local label=$1 wrc=$2 pat=$3; shift 3
    o=$(run "$@" 2>&1); r=$?
    if [ $r -eq "$wrc" ] && grep -qE "$pat" <<<"$o"; then ok "$label: exit $r"
    else bad "$label: exit $r (want $wrc and /$pat/): $(tail -2 <<<"$o" | tr '\n' ';')"; fi
}
grep -v '^| K3 ' "$U" > u_k3.md
want "K3's row dropped" 1 "K3 is neither" "$S" "$B" u_k3.md
{ cat "$B"; echo "C2  1_physical/10_views.sh  claimed"; } > b_c2.txt
want "C2 built and listed" 1 "C2 is built .* also a row" "$S" b_c2.txt "$U"
{ cat "$B"; echo "Z9  1_physical/10_views.sh  claimed"; } > b_z9.txt
want "unknown id built" 1 "Z9 in spec_built.txt is not an id" "$S" b_z9.txt "$U"
{ cat "$U"; echo "| Z9 nothing | x | y | z |"; } > u_z9.md
want "unknown id listed" 1 "Z9 in UNMET.md is not an id" "$S" "$B" u_z9.md
sed 's#^P3  1_physical/14_nokit.sh#P3  1_physical/99_none.sh#' "$B" > b_none.txt
want "built id naming a missing test" 1 "P3 names a test that does not exist" "$S" b_none.txt "$U"
: > empty.md; head -c 2000 "$S" > cut.md; { cat "$S"; echo "| K1 | again |"; } > twice.md
want "specification emptied" 2 "only 0 ids" empty.md "$B" "$U"
want "specification cut" 2 "only [0-9]+ ids" cut.md "$B" "$U"
want "an id twice" 2 "ids read twice: K1" twice.md "$B" "$U"
want "no UNMET file" 2 "no UNMET file" "$S" "$B" none.md
finish
