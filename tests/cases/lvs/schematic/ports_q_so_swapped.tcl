# Deliberate test bug (F8), made on a copy of the schematic by checks/damage_spice.tcl: breaks
# the port order (Q and SO exchanged); LVS must fail.
# expect: fail
# reason: port order
# Q and SO exchanged in the schematic's .subckt
# line (the two outputs), body unchanged.
swap_ports Q SO
