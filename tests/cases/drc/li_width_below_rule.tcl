# expect: >0
# The same bar one grid step narrower than li_width.
og::row t
og::paint_box locali 7.55 0.80 [expr {7.55+[og::r li_width]-0.005}] 1.20
