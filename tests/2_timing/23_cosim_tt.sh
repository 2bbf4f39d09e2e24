#!/usr/bin/env bash
# Verilog model vs ngspice at the tt corner: Q and SO equal at every sample of the seeded
# run (make cosim, checks/cosim/). Limit: 0 mismatches; the damaged netlists of
# 25_cosim_damaged.sh are the cases past it.
exec bash "$OG_ROOT/tests/2_timing/24_cosim_ss.sh" tt
