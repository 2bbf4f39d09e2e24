# Deliberate test bug (F1), made on a copy of the cell by magic/damage.tcl: breaks the li1
# width rule by one grid step; DRC must flag it.
# expect: >0
# The same li1 stretch narrowed from one side to one grid step (5 nm)
# below li_width (or the new bar of the twin drawn that much narrower).
og::edit locali [og::find width li1 [og::r li_width] -0.005 0.40]
