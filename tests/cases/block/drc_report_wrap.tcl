# Part of deliberate test bugs (the drc_report_* cases, applied to the loaded design in a copy
# of block/check.tcl by check_copy.sh): breaks met1 spacing by one grid step and the
# checker's report. Not a case itself: the met1 spacing case one grid step too close
# (drc_spacing.tcl), so that the checker has a violation to report, with the checker command
# wrapped in that copy only so that the case's og_case_damage_report changes the report
# file it has just written.
set ::env(OG_CASE_DELTA) -5
source [file join [file dirname [info script]] drc_spacing.tcl]
rename drt::check_drc ::og_case_check_drc
proc drt::check_drc {args} {
    ::og_case_check_drc {*}$args
    og_case_damage_report [lindex $args [expr {[lsearch $args -output_file] + 1}]]
}
