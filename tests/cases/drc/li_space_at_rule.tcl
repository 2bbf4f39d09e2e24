# Test case, not a bug: the passing twin of li_space_below_rule, made on a copy of the cell by
# magic/damage.tcl; it breaks nothing.
# expect: 0
# Twin of li_space_below_rule: the same two facing li1 shapes of the drawn cell (found by
# magic/damage_find.py), one grown toward the other until their gap is exactly li_space.
og::edit locali [og::find space li1 [og::r li_space] 0]
