# A deliberate test bug's passing twin (Q4, pass): the whole n diffusion contact of
# q4_licon_over_diff.tcl redrawn as a poly contact: its licon1 lies on poly beside the
# diffusion, touching it without overlapping it, so it is a poly_licon1 on poly.
# check: Q4
# expect: pass
source [file join [file dirname [info script]] lib_find.tcl]
lassign [q::one_cut_ndiffc] x0 y0 x1 y1
box values $x0 $y0 $x1 $y1
paint polycont
select clear; select area
set t [lindex [what -list] 0]
select clear
if {"polycont" ni $t || "ndiffc" in $t} { error "contact not redrawn as a poly contact: $t" }
