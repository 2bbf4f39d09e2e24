# A deliberate test bug (Q2, fail, the reverse): as q2_rail_taps.tcl, and a tap of its well
# butted against a diffusion of the output Q, which no rail ties: a source_diffusion by the
# definition where the schematic has a drain.
# check: Q2
# expect: fail
# finding: on Q, no rail, is source_diffusion
source [file join [file dirname [info script]] lib_find.tcl]
q::rail_taps
set g [lindex [q::diff_regions Q] 0]
q::tap $g [q::strip $g 0]
