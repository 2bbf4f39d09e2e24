# A deliberate test bug's passing twin (Q5, pass): every signal pin on li1 given a second pin
# shape (a port label of the same port, a square of the li1 width) centred on another
# crossing of the hd li1 tracks inside its li1: each routing_terminal (SKY130 design rules,
# Table C3 (Layers Definitions), row routing_terminal) then covers two on-grid access points.
# check: Q5
# expect: pass
# finding: D on li1: 2 pin shape(s), terminal non-empty, 2 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
foreach p [q::li_pins] { q::second_pin $p }
