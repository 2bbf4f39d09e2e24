# Test case, not a bug: the passing twin of l_up_past, made on a copy of the schematic by
# checks/damage_spice.tcl; it breaks nothing (inside netgen's tolerance).
# expect: pass
# reason: 
# Twin of l_up_past: the same device's L longer by 0.9 times netgen's tolerance, which
# netgen must accept.
scale [lone_fet sky130_fd_pr__nfet_01v8] l [expr {1 + 0.9 * $tol(l)}]
