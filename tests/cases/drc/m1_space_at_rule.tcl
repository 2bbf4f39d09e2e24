# Test case, not a bug: the passing twin of m1_space_below_rule, made on a copy of the cell by
# magic/damage.tcl; it breaks nothing.
# expect: 0
# Twin of m1_space_below_rule: a met1 bar (0.70 um long) m1_space above the bottom VGND
# rail, where no other met1 or contact comes near it (found by magic/damage_find.py).
og::edit metal1 [og::find rail met1 0 0.70 [og::r m1_width] [og::r m1_space] 0]
