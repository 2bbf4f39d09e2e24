# Deliberate test bug (F1), made on a copy of the cell by magic/damage.tcl: breaks the li1
# spacing rule by one grid step; DRC must flag it.
# expect: >0
# Two facing li1 shapes of the drawn cell (found by magic/damage_find.py),
# one grown toward the other until they are one grid step (5 nm) closer than li_space.
og::edit locali [og::find space li1 [og::r li_space] -0.005]
