#!/usr/bin/env bash
# LEF check (checks/qa/lef_check.py): committed lef/ogle.lef equals the rebuilt build/lef/ogle.lef,
# follows the template and lies on the GDS shapes of its nets; the cases of tests/cases/qa/lef.cases
# each fail exactly their expected rules.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}" "${PYTHON_EXE:?}"
source "$OG_ROOT/tests/cases/qa/bases.sh"
"$PYTHON_EXE" "$qa/run_cases.py" lef "$qa/lef.cases" "$OG_RUN/cases" \
    standin="$OG_RUN/standin" standin14="$OG_RUN/standin14" real="$OG_RUN/real"
