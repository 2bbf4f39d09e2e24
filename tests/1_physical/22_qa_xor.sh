#!/usr/bin/env bash
# XOR check (checks/qa/xor_kit.py): no hd kit cell is og_sdfso_4 or one of its rows (diff, poly,
# met1); the cases of tests/cases/qa/xor.cases (kit geometry copied into the stand-in and the
# built cell) are flagged, near misses are not.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}" "${PYTHON_EXE:?}"
source "$OG_ROOT/tests/cases/qa/bases.sh"
"$PYTHON_EXE" "$qa/run_cases.py" xor "$qa/xor.cases" "$OG_RUN/cases" \
    standin="$OG_RUN/standin" standin14="$OG_RUN/standin14" real="$OG_RUN/real"
