# Deliberate test bug (F1), made on a copy of the cell by magic/damage.tcl: breaks the met1
# spacing rule by one grid step; DRC must flag it.
# expect: >0
# The same met1 bar one grid step (5 nm) closer than m1_space to the
# bottom VGND rail.
og::edit metal1 [og::find rail met1 0 0.70 [og::r m1_width] [og::r m1_space] -0.005]
