# Test case, not a bug: the passing twin of the port swaps, made on a copy of the schematic by
# checks/damage_spice.tcl; it breaks nothing (same order, wrapped).
# expect: pass
# reason:
# Twin of the port swaps: the same .subckt line split after its fourth port onto a "+"
# continuation line, the order unchanged, which must read as the same port list.
set i [header]
set h [lindex $::lines $i]
lset ::lines $i "[join [lrange $h 0 5] { }]\n+ [join [lrange $h 6 end] { }]"
