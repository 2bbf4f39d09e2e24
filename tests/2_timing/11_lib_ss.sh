#!/usr/bin/env bash
# Liberty, ss corner: as 10_lib_tt.sh for ogle__ss_100C_1v60.lib.
exec bash "$OG_ROOT/char/test_corner.sh" ss_100C_1v60
