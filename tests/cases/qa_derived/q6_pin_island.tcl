# A deliberate test bug (Q6, pass with an exception): the met1 island of q6_island_gap.tcl
# made a pin (a port label on it): a pin shape that reaches no diffusion or tap is an
# exception of the check, which must name it and pass.
# check: Q6
# expect: pass
# finding: exception: met1 of port QA_ISLAND
source [file join [file dirname [info script]] lib_find.tcl]
set s [og::u [og::r m1_width]]
lassign [q::above_rail $s] x y1
box values $x [expr {$y1 + 1}] [expr {$x + $s}] [expr {$y1 + 1 + $s}]
paint metal1
magic::label QA_ISLAND c metal1
port make
port use signal
if {[port QA_ISLAND index] eq ""} { error "QA_ISLAND is no port" }
