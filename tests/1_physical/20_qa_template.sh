#!/usr/bin/env bash
# Template check (checks/qa/template_check.py): the built og_sdfso_4 GDS and LVS netlist
# against template.rules, and the cases of tests/cases/qa/template.cases (stand-in and edited
# copies of the built cell) each failing exactly their expected rules.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}" "${PYTHON_EXE:?}"
source "$OG_ROOT/tests/cases/qa/bases.sh"
"$PYTHON_EXE" "$qa/run_cases.py" template "$qa/template.cases" "$OG_RUN/cases" \
    standin="$OG_RUN/standin" standin14="$OG_RUN/standin14" real="$OG_RUN/real"
