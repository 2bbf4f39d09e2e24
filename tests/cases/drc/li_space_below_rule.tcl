# expect: >0
# The same two li1 bars one grid step (5 nm) closer than li_space.
og::row t
set s [expr {[og::r li_space] - 0.005}]
og::paint_box locali 7.50 0.90 7.67 1.24
og::paint_box locali [expr {7.67+$s}] 0.90 [expr {7.84+$s}] 1.24
