# A deliberate test bug's passing twin (Q6, pass): the met1 square of q6_island_gap.tcl drawn
# touching the bottom VGND rail, so it is part of the rail's metal, which reaches diffusion.
# check: Q6
# expect: pass
source [file join [file dirname [info script]] lib_find.tcl]
set s [og::u [og::r m1_width]]
lassign [q::above_rail $s] x y1
box values $x $y1 [expr {$x + $s}] [expr {$y1 + $s}]
paint metal1
