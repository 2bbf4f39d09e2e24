# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): the DRC report that TritonRoute's checker writes is cut in the middle of
# its last marker before the gate reads it.
# expect: marker [0-9]+ is cut short
# The checker's report is changed right after it is written (drc_report_wrap.tcl).
proc og_case_damage_report {f} {
    set h [open $f]; set t [read $h]; close $h
    set h [open $f w]; puts -nonewline $h [string range $t 0 [expr {[string last bbox $t] - 1}]]; close $h
    puts "damage: DRC report cut"
}
source [file join [file dirname [info script]] drc_report_wrap.tcl]
