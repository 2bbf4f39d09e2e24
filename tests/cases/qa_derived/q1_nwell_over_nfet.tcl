# A deliberate test bug (Q1, fail): the nwell band reaches down over the top of the nfet channel
# nearest to it by one grid step (5 nm), so a sliver of that gate is a pfet by SKY130 design
# rules, Table C3 (Layers Definitions), rows nfet and pfet: one device under the wrong well.
# Its twin q1_nwell_to_nfet.tcl stops the well at the channel's edge and passes.
# check: Q1
# expect: fail
# finding: lies partly in nwell
source [file join [file dirname [info script]] lib_find.tcl]
lassign [q::nfet_top] x0 x1 y1
box values $x0 [expr {$y1 - 1}] $x1 [og::u [og::r nwell_y0]]
paint nwell
