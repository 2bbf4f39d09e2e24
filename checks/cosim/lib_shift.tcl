# Test helper: copy of a Liberty with DELTA added to every value of one table
# (e.g. cell_rise) of one pin of og_sdfso_4; the first line is kept, so a stand-in
# stays marked as one.
# Usage: tclsh checks/cosim/lib_shift.tcl IN OUT PIN TABLE DELTA
lassign $argv in out pin table delta
set f [open $in]; set text [read $f]; close $f
set c [string first "cell (\"og_sdfso_4\")" $text]
set p [string first "pin (\"$pin\")" $text $c]
set t [string first "$table (" $text $p]
if {$c < 0 || $p < 0 || $t < 0} { puts stderr "lib_shift: no $table of pin $pin"; exit 1 }
set v [string first "values" $text $t]
set e [string first ")" $text $v]
set vals [string range $text $v $e]
set new ""; set n 0
while {[regexp -indices {\-?[0-9]+\.[0-9]+} $vals m]} {
    lassign $m a b
    append new [string range $vals 0 [expr {$a - 1}]] [format %.10f [expr {[string range $vals $a $b] + $delta}]]
    set vals [string range $vals [expr {$b + 1}] end]
    incr n
}
set text "[string range $text 0 [expr {$v - 1}]]$new$vals[string range $text [expr {$e + 1}] end]"
file mkdir [file dirname $out]
set f [open $out w]; puts -nonewline $f $text; close $f
puts "lib_shift: $n values of $pin $table shifted by $delta"
