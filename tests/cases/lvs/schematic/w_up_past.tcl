# Deliberate test bug (F7), made on a copy of the schematic by checks/damage_spice.tcl: breaks
# one nfet's W, 1.1 times netgen's tolerance too wide; LVS must fail.
# expect: fail
# reason: property errors
# One nfet's W (a device netgen cannot merge
# with a parallel twin) made larger by 1.1 times netgen's tolerance.
scale [lone_fet sky130_fd_pr__nfet_01v8] w [expr {1 + 1.1 * $tol(w)}]
