# A deliberate test bug (Q5, fail): D's port label erased, so the pin the schematic names has
# no pin shape at all: the check must fail on it, never pass over a pin it cannot see.
# check: Q5
# expect: fail
# finding: D: no pin shape
source [file join [file dirname [info script]] lib_find.tcl]
foreach p [q::li_pins] { if {$p ne "D"} { q::second_pin $p } }
og::at D
erase labels
