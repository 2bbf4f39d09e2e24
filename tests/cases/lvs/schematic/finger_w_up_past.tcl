# expect: fail
# reason: property errors
# Planted bug (F7), a deliberate test bug: one finger of a parallel group of nfets (the
# first such group of the schematic) made wider by 1.1 times netgen's tolerance; the
# group's sum moves by less than the tolerance, so only a finger-by-finger compare sees it.
scale [finger_fet sky130_fd_pr__nfet_01v8] w [expr {1 + 1.1 * $tol(w)}]
