# Verdict of a netgen LVS report: exit 0 only on "Circuits match uniquely" as the final result
# with no property errors and no "failed to match" anywhere (netgen itself always exits 0, and a
# missing parallel finger still "matches uniquely" with property errors).
# A report that cannot be read as one netgen run -- missing, empty, cut before its one final
# result, or with more than one -- gives no verdict: exit 2 with the reason (exit 1 is a
# read report that says the circuits differ).
# usage: tclsh lvs_verdict.tcl REPORT
set file [lindex $argv 0]
proc unread {why} { puts "LVS NO VERDICT: $why"; exit 2 }
if {![file exists $file]} { unread "LVS report $file missing" }
set f [open $file]; set t [read $f]; close $f
if {[string trim $t] eq ""} { unread "LVS report $file is empty" }
set finals [regexp -all -inline -line {^Final result:.*$} $t]
if {[llength $finals] == 0} { unread "LVS report $file has no 'Final result' line (cut short?)" }
if {[llength $finals] > 1} { unread "LVS report $file has [llength $finals] 'Final result' lines" }
# the final result closes netgen's report (then a line "."): anything else after it is not netgen's
set after [string range $t [expr {[string first [lindex $finals 0] $t] + [string length [lindex $finals 0]]}] end]
if {[string trim [string map {. {}} $after]] ne ""} {
    unread "LVS report $file goes on after its 'Final result' line"
}
set final [string trim [lindex $finals 0]]
set why {}
if {$final ne "Final result: Circuits match uniquely."} { lappend why "final result is not a unique match" }
if {[regexp {Property errors were found} $t]} { lappend why "property errors" }
set n [regexp -all {failed to match} $t]
if {$n} { lappend why "$n 'failed to match'" }
if {[llength $why]} {
    puts "LVS FAIL: [join $why {; }] ($final)"
    exit 1
}
puts "LVS PASS: $final"
