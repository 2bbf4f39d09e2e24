#!/usr/bin/env bash
# Cross-check, tt corner: the committed lib/ogle__tt_025C_1v80.lib against this bench's own
# ngspice runs on the R+C extraction (build/crosscheck/tt_025C_1v80/measured.json, from
# `make stage2`): every Liberty entry type, all points of Q<-CLK, within 5% or 2 ps
# (capacitance, power, leakage: 10%). Exit 1 on any figure outside or missing.
set -eu
exec bash "$OG_ROOT/checks/crosscheck/test_corner.sh" tt_025C_1v80 whole
