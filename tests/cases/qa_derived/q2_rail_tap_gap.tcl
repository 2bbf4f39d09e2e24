# A deliberate test bug (Q2, fail): as q2_rail_taps.tcl, but the tap of the first rail
# diffusion drawn one grid step (5 nm) away from it: that diffusion abuts no tap and is a
# drain_diffusion on a rail, while every other rail diffusion is a source_diffusion.
# check: Q2
# expect: fail
# finding: source_diffusion: 15 of 16
source [file join [file dirname [info script]] lib_find.tcl]
puts "rail diffusions tapped: [q::rail_taps {0} 1]"
