#!/usr/bin/env bash
# Cross-check, ss corner: as 30_crosscheck_tt.sh for lib/ogle__ss_100C_1v60.lib, all points
# of Q<-CLK as at tt (the whole arc at every corner).
set -eu
exec bash "$OG_ROOT/checks/crosscheck/test_corner.sh" ss_100C_1v60 whole
