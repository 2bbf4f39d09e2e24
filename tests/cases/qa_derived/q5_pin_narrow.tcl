# A deliberate test bug (Q5, fail): as q5_pins_two_points.tcl, but D's second pin shape one
# grid step (5 nm) narrower than the li1 width: it holds no routing_terminal, so D's terminal
# covers one access point only (the twin, at the li1 width, covers two).
# check: Q5
# expect: fail
# finding: D on li1: 2 pin shape(s), terminal non-empty, 1 on-grid access point(s)
source [file join [file dirname [info script]] lib_find.tcl]
foreach p [q::li_pins] { q::second_pin $p [expr {$p eq "D" ? 1 : 0}] }
