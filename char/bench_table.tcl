# Cost table of one characterisation run, from the run.info that characterise.tcl writes:
# per part CPU seconds (ngspice and the characteriser), simulations, transient time points.
#   tclsh char/bench_table.tcl RUN_DIR/run.info
# Exits 2 when the file has no part rows (a run that did not finish).
set f [open [lindex $argv 0]]; set lines [split [read $f] \n]; close $f
set rows {}
foreach l $lines {
    if {[lindex $l 0] ne "part"} continue
    lassign $l - cell name - cpu - sims - steps - wall
    lappend rows [list $cell $name $cpu $sims $steps]
}
if {![llength $rows]} { puts stderr "no part rows in [lindex $argv 0]"; exit 2 }
puts [format "%-12s %-22s %8s %6s %8s %10s" cell part "CPU s" sims steps steps/sim]
set tc 0.0; set ts 0; set tp 0
foreach r $rows {
    lassign $r cell name cpu sims steps
    puts [format "%-12s %-22s %8.2f %6d %8d %10s" $cell $name $cpu $sims $steps \
        [expr {$sims ? [format %.0f [expr {double($steps) / $sims}]] : "-"}]]
    set tc [expr {$tc + $cpu}]; incr ts $sims; incr tp $steps
}
puts [format "%-12s %-22s %8.2f %6d %8d %10.0f" all total $tc $ts $tp [expr {double($tp) / max(1, $ts)}]]
