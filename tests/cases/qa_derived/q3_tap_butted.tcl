# A deliberate test bug's passing twin (Q3, pass): the p tap of q3_tap_isolated.tcl drawn
# butted against the n diffusion above it (sharing its edge), so it is no isolated_tap.
# check: Q3
# expect: pass
source [file join [file dirname [info script]] lib_find.tcl]
set s [og::u [og::r diff_width]]
lassign [q::under_ndiff $s] x y0
box values $x [expr {$y0 - $s}] [expr {$x + $s}] $y0
paint psubdiff
