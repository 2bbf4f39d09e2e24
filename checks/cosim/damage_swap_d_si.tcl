# Deliberate test bug (F3), written to a copy of an og_sdfso_4 netlist (IN is never changed):
# breaks the port order (D and SI swapped in the .subckt line),
# so whatever drives the cell's D pin reaches the scan input and the reverse.
# Usage: tclsh checks/cosim/damage_swap_d_si.tcl IN.spice OUT.spice
source [file join [file dirname [info script]] netlist.tcl]
lassign $argv in out
set nl [nl_read $in]
set head [lindex [dict get $nl body] 0]
set d [lsearch -exact -nocase $head D]
set si [lsearch -exact -nocase $head SI]
if {$d < 2 || $si < 2} { puts stderr "swap_d_si: no D and SI port in: $head"; exit 1 }
lset head $d [lindex $head $si]
lset head $si D
dict set nl body [lreplace [dict get $nl body] 0 0 [join $head " "]]
nl_write $nl $out
puts "swap_d_si: [join $head { }]"
