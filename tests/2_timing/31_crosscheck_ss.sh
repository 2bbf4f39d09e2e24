#!/usr/bin/env bash
# Cross-check, ss corner: as 30_crosscheck_tt.sh for lib/ogle__ss_100C_1v60.lib, with Q<-CLK
# at 3x3 of its 7x7 points (first, middle, last index) to save CI time.
set -eu
exec bash "$OG_ROOT/checks/crosscheck/test_corner.sh" ss_100C_1v60 sub
