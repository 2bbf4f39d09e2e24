# Test case, not a bug: the passing twin of w_down_past, made on a copy of the schematic by
# checks/damage_spice.tcl; it breaks nothing (inside netgen's tolerance).
# expect: pass
# reason: 
# Twin of w_down_past: the same device's W smaller by 0.9 times netgen's tolerance, which
# netgen must accept.
scale [lone_fet sky130_fd_pr__nfet_01v8] w [expr {1 - 0.9 * $tol(w)}]
