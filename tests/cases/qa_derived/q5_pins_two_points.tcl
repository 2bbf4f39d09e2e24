# Not a bug: the passing twin of q5_pin_narrow.tcl. D's second pin shape drawn again at the
# li1 width on another crossing of the hd li1 tracks inside its li1: D's routing_terminal
# (SKY130 design rules, Table C3 (Layers Definitions), row routing_terminal) covers two
# on-grid access points again, as every other pin's does.
# check: Q5
# expect: pass
# finding: D on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
q::only_pin D
q::second_pin D
