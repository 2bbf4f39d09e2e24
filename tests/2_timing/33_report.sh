#!/usr/bin/env bash
# Comparison report og_sdfso_4 vs sky130_fd_sc_hd__sdfxtp_4: the committed
# reports/og_sdfso_4_vs_sdfxtp_4.md and its rows of UNMET.md must be exactly what
# checks/report/report.py writes from the committed Liberty files and the built GDS.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}" "${PYTHON_EXE:?}"
"$PYTHON_EXE" "$OG_ROOT/checks/report/report.py" check --gds "$OG_BUILD/cells/og_sdfso_4/og_sdfso_4.gds"
