# expect: 0
# Two li1 bars in the free top-right corner of the top row, exactly li_space apart.
og::row t
set s [og::r li_space]
og::paint_box locali 7.40 0.90 7.57 1.24
og::paint_box locali [expr {7.57+$s}] 0.90 [expr {7.74+$s}] 1.24
