# Deliberate test bug (F7), made on a copy of the schematic by checks/damage_spice.tcl: breaks
# one nfet finger's W, 1.1 times netgen's tolerance too wide; LVS must fail.
# expect: fail
# reason: property errors
# One finger of a parallel group of nfets (the
# first such group of the schematic) made wider by 1.1 times netgen's tolerance; the
# group's sum moves by less than the tolerance, so only a finger-by-finger compare sees it.
scale [finger_fet sky130_fd_pr__nfet_01v8] w [expr {1 + 1.1 * $tol(w)}]
