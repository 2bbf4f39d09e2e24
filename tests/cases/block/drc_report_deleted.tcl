# Deliberate test bug: the DRC report that TritonRoute's checker writes is deleted before the gate reads it.
# expect: DRC report .* missing
# On top of the met1 spacing case one grid step too close (drc_spacing.tcl), so that the
# checker has a violation to report; the checker command is wrapped in this copy only.
set ::env(OG_CASE_DELTA) -5
source [file join [file dirname [info script]] drc_spacing.tcl]
rename drt::check_drc ::og_case_check_drc
proc drt::check_drc {args} {
    ::og_case_check_drc {*}$args
    set f [lindex $args [expr {[lsearch $args -output_file] + 1}]]
    file delete $f
    puts "damage: DRC report deleted"
}
