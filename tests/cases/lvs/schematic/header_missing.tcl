# expect: fail
# reason: no .subckt line
# Garbled input, a deliberate test bug: the schematic's .subckt line removed. The check
# must stop rather than compare nothing.
set ::lines [lreplace $::lines [header] [header]]
