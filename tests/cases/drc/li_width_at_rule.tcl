# expect: 0
# An li1 bar exactly li_width wide (long enough for the minimum area).
og::row t
og::paint_box locali 7.55 0.80 [expr {7.55+[og::r li_width]}] 1.20
