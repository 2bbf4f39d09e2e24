# A deliberate test bug (Q5, fail): D's port labels erased, so the pin the schematic names has
# no pin shape at all: the check must fail on it, never pass over a pin it cannot see.
# check: Q5
# expect: fail
# finding: D: no pin shape
source [file join [file dirname [info script]] lib_find.tcl]
q::pin_boxes D 1
