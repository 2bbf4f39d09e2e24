#!/usr/bin/env bash
# Cross-check cases (tests/cases/crosscheck/*.case), both corners: wrong copies of the Liberty
# (a value doubled, rise/fall swapped, setup/hold sign or edge swapped, min for max, a figure
# just outside its tolerance) must fail on the named figures; the Liberty itself and copies
# moved just inside the tolerance must pass.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}"
source "$OG_ROOT/checks/crosscheck/test_inputs.sh"
rc=0
for corner in tt_025C_1v80 ss_100C_1v60; do
    xc_inputs "$corner"
    echo "== $corner"
    python3 "$OG_ROOT/checks/crosscheck/cases.py" "$measured" "$lib" "$OG_ROOT/tests/cases/crosscheck" \
        "$OG_RUN/$corner" || rc=1
done
exit $rc
