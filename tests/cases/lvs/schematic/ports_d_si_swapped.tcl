# expect: fail
# reason: port order
# Planted bug (F8), a deliberate test bug: D and SI exchanged in the schematic's .subckt
# line. The body is unchanged, so netgen, which matches top-level pins by name, still
# reports a unique match; an instance that connects by position would swap the mux inputs.
swap_ports D SI
