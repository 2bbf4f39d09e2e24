# A deliberate test bug (Q4, fail): one n diffusion contact redrawn as a poly contact but for
# its last grid step (5 nm) on the right, which stays a diffusion contact: the licon1 cut
# there lies on poly and overlaps the diffusion by one grid step, so it is a poly contact's
# licon1 that is no poly_licon1 by SKY130 design rules, Table C3 (Layers Definitions), row
# poly_licon1; every other cut of the cell still passes. Its twin q4_licon_beside_diff.tcl
# redraws the whole contact and passes.
# check: Q4
# expect: fail
# finding: overlaps (diff or tap) NOT poly
source [file join [file dirname [info script]] lib_find.tcl]
lassign [q::one_cut_ndiffc] x0 y0 x1 y1
box values $x0 $y0 [expr {$x1 - 1}] $y1
paint polycont
# the damage must have taken: a poly contact and a one-step diffusion contact strip
box values $x0 $y0 $x1 $y1
select clear; select area
set t [lindex [what -list] 0]
select clear
if {"polycont" ni $t || "ndiffc" ni $t} { error "contact not split into poly and diffusion contact: $t" }
