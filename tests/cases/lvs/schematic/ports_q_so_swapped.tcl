# expect: fail
# reason: port order
# Planted bug (F8), a deliberate test bug: Q and SO exchanged in the schematic's .subckt
# line (the two outputs), body unchanged.
swap_ports Q SO
