# expect: pass
# reason: 
# Twin of l_down_past: the same device's L shorter by 0.9 times netgen's tolerance, which
# netgen must accept.
scale [lone_fet sky130_fd_pr__nfet_01v8] l [expr {1 - 0.9 * $tol(l)}]
