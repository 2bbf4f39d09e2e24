# A deliberate test bug (Q5, fail): D's second pin shape drawn again one grid step (5 nm)
# narrower than the li1 width: it holds no routing_terminal, so D's terminal covers one
# access point only (the twin, q5_pins_two_points.tcl, draws it at the li1 width).
# check: Q5
# expect: fail
# finding: D on li1: 2 pin shape(s), terminal non-empty, 1 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
q::only_pin D
q::second_pin D 1
