#!/usr/bin/env bash
# The merged block GDS is byte-stable: merging the same DEF, LEF and GDS again gives the same
# bytes as the build's. Every placed cell must come from a GDS library: dropping the OGLE cells'
# GDS from the merge must stop it (the reader would otherwise leave empty cells in their place),
# and so must a DEF that is missing, empty, cut short or garbled.
set -euo pipefail
so=$OG_BUILD/signoff/og_block
src=$OG_ROOT/block/signoff
source "$so/inputs.env"
args=()
for l in $SO_LEFS; do args+=(--lef "$l"); done
gds=()
for g in $SO_GDSLIBS; do gds+=(--gds "$g"); done
fail=0

"$PYTHON_EXE" "$src/merge_gds.py" again.gds "$SO_DEF" "${args[@]}" "${gds[@]}"
if cmp "$so/block.gds" again.gds; then echo "same bytes: $(stat -c %s again.gds) B"; else echo "FAIL: merge not byte-stable"; fail=1; fi

set -- $SO_GDSLIBS
[ $# -ge 2 ] || { echo "FAIL: expected the hd and OGLE GDS libraries, got: $SO_GDSLIBS"; exit 1; }
if "$PYTHON_EXE" "$src/merge_gds.py" hdonly.gds "$SO_DEF" "${args[@]}" --gds "$1" > hdonly.log 2>&1; then
    echo "FAIL: merge without the OGLE GDS succeeded"; fail=1
elif grep -q '^merge_gds: no GDS for .*og_sdfso_4' hdonly.log; then
    echo "merge without the OGLE GDS stops: $(tail -1 hdonly.log)"
else
    echo "FAIL: merge without the OGLE GDS stops for another reason: $(tail -1 hdonly.log)"; fail=1
fi

# the DEF deleted, emptied, cut or garbled (cases input_def_*.sh, on a copy) must stop the merge
source "$OG_ROOT/block/testlib.sh"
cp "$SO_DEF" copy.def
merge() { "$PYTHON_EXE" "$src/merge_gds.py" damaged.gds copy.def "${args[@]}" "${gds[@]}" 2>&1 | tail -1; return "${PIPESTATUS[0]}"; }
input_cases def copy.def merge
[ "$fails" -eq 0 ] || fail=1
exit $fail
