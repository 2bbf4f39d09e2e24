# A deliberate test bug's passing twin (Q2, pass): every diffusion on a rail butted by a tap
# of its well (a p tap beside n diffusion on VGND, an n tap beside p diffusion on VPWR, one
# internal unit thick): each is then a source_diffusion by SKY130 design rules, Table C3
# (Layers Definitions), row source_diffusion, and no other diffusion is one.
# check: Q2
# expect: pass
# finding: source_diffusion: 16 of 16
source [file join [file dirname [info script]] lib_find.tcl]
puts "rail diffusions tapped: [q::rail_taps]"
