# A deliberate test bug (Q5, fail): as q5_pins_two_points.tcl but D keeps its one pin shape:
# its routing_terminal covers one on-grid access point only, while every other pin passes.
# check: Q5
# expect: fail
# finding: D on li1: 1 pin shape(s), terminal non-empty, 1 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
foreach p [q::li_pins] { if {$p ne "D"} { q::second_pin $p } }
