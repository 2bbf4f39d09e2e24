# Deliberate test bug (F8), made on a copy of the schematic by checks/damage_spice.tcl: breaks
# the port order (D and SI exchanged); LVS must fail.
# expect: fail
# reason: port order
# D and SI exchanged in the schematic's .subckt
# line. The body is unchanged, so netgen, which matches top-level pins by name, still
# reports a unique match; an instance that connects by position would swap the mux inputs.
swap_ports D SI
