# Deliberate test bug (garbled input), made on a copy of the schematic by
# checks/damage_spice.tcl: breaks the file (no .subckt line); the check must stop.
# expect: fail
# reason: no .subckt line
# The schematic's .subckt line removed. The check
# must stop rather than compare nothing.
set ::lines [lreplace $::lines [header] [header]]
