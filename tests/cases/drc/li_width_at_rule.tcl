# Test case, not a bug: the passing twin of li_width_below_rule, made on a copy of the cell by
# magic/damage.tcl; it breaks nothing.
# expect: 0
# Twin of li_width_below_rule: the same li1 stretch of the drawn cell (found by
# magic/damage_find.py, no contact near it) at exactly li_width (narrowed from one side
# where it is drawn wider); on a layout with no such stretch, a new bar li_width wide
# (0.40 um long, enough for the minimum area).
og::edit locali [og::find width li1 [og::r li_width] 0 0.40]
