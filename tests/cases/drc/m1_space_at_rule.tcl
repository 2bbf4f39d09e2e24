# expect: 0
# A met1 bar m1_space above the bottom VGND rail, right of the ckb link in the bottom row.
set y [expr {[og::r rail_width]/2.0 + [og::r m1_space]}]
og::paint_box metal1 7.55 $y 8.25 [expr {$y+0.14}]
