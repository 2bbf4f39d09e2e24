# Verdict of a netgen LVS report: exit 0 only on "Circuits match uniquely" as the final result
# with no property errors and no "failed to match" anywhere (netgen itself always exits 0, and a
# missing parallel finger still "matches uniquely" with property errors).
# usage: tclsh lvs_verdict.tcl REPORT
set f [open [lindex $argv 0]]; set t [read $f]; close $f
set why {}
if {![regexp {Final result: Circuits match uniquely\.} $t]} { lappend why "final result is not a unique match" }
if {[regexp {Property errors were found} $t]} { lappend why "property errors" }
set n [regexp -all {failed to match} $t]
if {$n} { lappend why "$n 'failed to match'" }
regexp {Final result:[^\n]*} $t final
if {![info exists final]} { set final "Final result: none" }
if {[llength $why]} {
    puts "LVS FAIL: [join $why {; }] ($final)"
    exit 1
}
puts "LVS PASS: $final"
