# A deliberate test bug (Q5, fail): D's only pin shape one grid step (5 nm) narrower than the
# li1 width, so D's routing_terminal is empty (a pin too narrow for its terminal).
# check: Q5
# expect: fail
# finding: D on li1: 1 pin shape(s), terminal empty, 0 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
foreach p [q::li_pins] { if {$p ne "D"} { q::second_pin $p } }
q::narrow_pin D 1
