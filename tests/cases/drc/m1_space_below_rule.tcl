# expect: >0
# The same bar one grid step closer to the rail.
set y [expr {[og::r rail_width]/2.0 + [og::r m1_space] - 0.005}]
og::paint_box metal1 7.55 $y 8.25 [expr {$y+0.14}]
