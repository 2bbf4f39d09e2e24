# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): the DRC report that TritonRoute's checker writes is emptied before the gate
# reads it (the checker found a violation).
# expect: lists 0 markers, the router counted [1-9]
# The checker's report is changed right after it is written (drc_report_wrap.tcl).
proc og_case_damage_report {f} {
    close [open $f w]
    puts "damage: DRC report emptied"
}
source [file join [file dirname [info script]] drc_report_wrap.tcl]
