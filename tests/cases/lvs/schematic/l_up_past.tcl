# Deliberate test bug (F7), made on a copy of the schematic by checks/damage_spice.tcl: breaks
# one nfet's L, 1.1 times netgen's tolerance too long; LVS must fail.
# expect: fail
# reason: property errors
# One nfet's L (a device netgen cannot merge
# with a parallel twin) made longer by 1.1 times netgen's tolerance.
scale [lone_fet sky130_fd_pr__nfet_01v8] l [expr {1 + 1.1 * $tol(l)}]
