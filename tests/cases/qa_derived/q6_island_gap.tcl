# A deliberate test bug (Q6, fail): a met1 square of the minimum width drawn one grid step
# (5 nm) above the bottom VGND rail: a metal island reaching no diffusion or tap, a
# floating_met by SKY130 design rules, Table C3 (Layers Definitions), row floating_met*, while
# every other metal shape of the cell passes. Its twin q6_island_touch.tcl draws the square
# touching the rail and passes.
# check: Q6
# expect: fail
# finding: floating_met1 at
source [file join [file dirname [info script]] lib_find.tcl]
set s [og::u [og::r m1_width]]
lassign [q::above_rail $s] x y1
box values $x [expr {$y1 + 1}] [expr {$x + $s}] [expr {$y1 + 1 + $s}]
paint metal1
