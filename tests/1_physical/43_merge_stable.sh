#!/usr/bin/env bash
# The merged block GDS is byte-stable: merging the same DEF, LEF and GDS again gives the same
# bytes as the build's. Every placed cell must come from a GDS library: dropping the OGLE cells'
# GDS from the merge must stop it (the reader would otherwise leave empty cells in their place).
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
else
    echo "merge without the OGLE GDS stops: $(tail -1 hdonly.log)"
fi
exit $fail
