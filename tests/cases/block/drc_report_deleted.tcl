# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): the DRC report that TritonRoute's checker writes is deleted before the gate
# reads it.
# expect: DRC report .* missing
# The checker's report is changed right after it is written (drc_report_wrap.tcl).
proc og_case_damage_report {f} {
    file delete $f
    puts "damage: DRC report deleted"
}
source [file join [file dirname [info script]] drc_report_wrap.tcl]
