# Runs the block's physical gates on a saved database and prints one line a gate:
#   gate NAME pass|FAIL figure=value ...
# exit status 1 when any gate fails. openroad -no_init -exit block/check.tcl
# Env: OG_ODB database; OG_GATES some of "placement rails drc pin_access" (default all);
#      OG_OUT folder for the DRC report (default: the current folder).
# The gates run on the database as read; the tests' damaged cases run a copy of this script
# with a damage script of tests/cases/block added after read_db (tests/cases/block/check_copy.sh).
set here [file dirname [info script]]
source [file join $here setup.tcl]
source [file join $here rails.tcl]
source [file join $here gates.tcl]
set_thread_count 1
read_db [og::env OG_ODB]
set fails 0
foreach gate [og::env OG_GATES {placement rails drc pin_access}] {
    switch $gate {
        placement  { set d [og::gate_placement] }
        rails      { set d [og::gate_rails] }
        drc        { set d [og::gate_drc [file join [og::env OG_OUT .] check_drc.rpt]] }
        pin_access { set d [og::gate_pin_access pin_access] }
        default    { error "unknown gate $gate" }
    }
    og::report_gate $gate $d
    incr fails [dict get $d fail]
}
exit [expr {$fails > 0}]
