# A deliberate test bug (Q3, fail): a p tap (a square of the diffusion width) drawn in the cell one grid step (5 nm) below an n
# diffusion, so it abuts no diffusion: an isolated_tap by SKY130 design rules, Table C3
# (Layers Definitions), row isolated_tap. Its twin q3_tap_butted.tcl butts the same tap
# against the diffusion and passes (the template check, not this one, forbids any tap).
# check: Q3
# expect: fail
# finding: isolated_tap of the cell
source [file join [file dirname [info script]] lib_find.tcl]
set s [og::u [og::r diff_width]]
lassign [q::under_ndiff $s] x y0
box values $x [expr {$y0 - 1 - $s}] [expr {$x + $s}] [expr {$y0 - 1}]
paint psubdiff
