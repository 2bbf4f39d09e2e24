# expect: >0
# The same two li1 bars one grid step (5 nm) closer than li_space.
og::row t
set s [expr {[og::r li_space] - 0.005}]
og::paint_box locali 7.40 0.90 7.57 1.24
og::paint_box locali [expr {7.57+$s}] 0.90 [expr {7.74+$s}] 1.24
