# expect: fail
# reason: property errors
# Planted bug (F7), a deliberate test bug: one nfet's W (a device netgen cannot merge
# with a parallel twin) made smaller by 1.1 times netgen's tolerance.
scale [lone_fet sky130_fd_pr__nfet_01v8] w [expr {1 - 1.1 * $tol(w)}]
