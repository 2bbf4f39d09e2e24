#!/usr/bin/env bash
# Cases of the report check (tests/cases/crosscheck/report/*.edit): a figure, verdict or row
# of the report or of its UNMET rows edited by hand must fail; the committed files as they
# are, and with a row of another source added to UNMET.md, must pass.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}" "${PYTHON_EXE:?}"
"$PYTHON_EXE" "$OG_ROOT/checks/report/cases.py" "$OG_ROOT/tests/cases/crosscheck/report" "$OG_RUN" \
    --gds "$OG_BUILD/cells/og_sdfso_4/og_sdfso_4.gds"
