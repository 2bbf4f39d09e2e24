# A deliberate test bug (Q5, fail): D keeps one pin shape, one grid step (5 nm) narrower than
# the li1 width, so D's routing_terminal is empty (a pin too narrow for its terminal).
# check: Q5
# expect: fail
# finding: D on li1: 1 pin shape(s), terminal empty, 0 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
q::only_pin D
q::narrow_pin D 1
