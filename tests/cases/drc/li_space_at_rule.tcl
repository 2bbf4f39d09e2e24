# expect: 0
# Two li1 bars in the free top-right corner of the top row, exactly li_space apart.
og::row t
set s [og::r li_space]
og::paint_box locali 7.50 0.90 7.67 1.24
og::paint_box locali [expr {7.67+$s}] 0.90 [expr {7.84+$s}] 1.24
