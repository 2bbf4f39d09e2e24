# expect: pass
# reason: 
# Twin of w_up_past: the same device's W larger by 0.9 times netgen's tolerance, which
# netgen must accept.
scale [lone_fet sky130_fd_pr__nfet_01v8] w [expr {1 + 0.9 * $tol(w)}]
