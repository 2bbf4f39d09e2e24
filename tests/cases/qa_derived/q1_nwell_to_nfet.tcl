# A deliberate test bug's passing twin (Q1, pass): the nwell band reaches down to the top edge
# of the nfet channel nearest to it and no further (q1_nwell_over_nfet.tcl goes one grid step
# over it and fails): the gate touches the well but is not in it.
# check: Q1
# expect: pass
source [file join [file dirname [info script]] lib_find.tcl]
lassign [q::nfet_top] x0 x1 y1
box values $x0 $y1 $x1 [og::u [og::r nwell_y0]]
paint nwell
