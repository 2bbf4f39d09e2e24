# A deliberate test bug (Q5, fail): D keeps one of its two pin shapes: its routing_terminal
# covers one on-grid access point only, while every other pin keeps its two and passes.
# check: Q5
# expect: fail
# finding: D on li1: 1 pin shape(s), terminal non-empty, 1 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
q::only_pin D
