#!/usr/bin/env bash
# Cross-check, ss corner: as 30_crosscheck_tt.sh for lib/ogle__ss_100C_1v60.lib.
set -eu
exec bash "$OG_ROOT/checks/crosscheck/test_corner.sh" ss_100C_1v60
