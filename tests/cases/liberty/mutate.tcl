# Write a changed copy of a Liberty for the test cases of char/lib_compare.tcl and
# char/lib_check.tcl.
#   tclsh mutate.tcl IN OUT SPEC      (SPEC: a Tcl list, OP ARGS...)
#   none                     the file read and written back unchanged in content
#   scale F                  every figure (times, energies, capacitances, leakage) times F
#   entry PIN N TABLE I J mul|add X   one entry (row I, column J) of TABLE in PIN's
#                            N-th timing group (from 0) multiplied by X or X added
#   drop TYPE [NAME]         the first group TYPE (NAME), depth first, removed
#   sub REGEXP REPLACEMENT   the first match in the text replaced (text, not parsed)
set char [file join [file dirname [file normalize [info script]]] .. .. .. char]
source [file join $char liberty.tcl]
source [file join $char write_lib.tcl]
source [file join $char lib_compare.tcl]

lassign $argv in out spec
set op [lindex $spec 0]
set args [lrange $spec 1 end]

proc scaled {x f} { format %.10f [expr {$x * $f}] }

proc scale {g f} {
    lassign $g kind type gargs body
    set nb {}
    foreach it $body {
        lassign $it k name a
        if {$k eq "group"} {
            lappend nb [scale $it $f]
        } elseif {$k eq "attr" && [cmp::kind $type $name] ni {exact area}} {
            lappend nb [list attr $name [scaled $a $f]]
        } elseif {$k eq "cattr" && $name eq "values" && [cmp::kind $type values] ne "exact"} {
            lappend nb [list cattr values [lmap r $a {join [lmap x [lib::numlist $r] {scaled $x $f}] ", "}]]
        } else {
            lappend nb $it
        }
    }
    return [list $kind $type $gargs $nb]
}

proc entry {g pin n table i j how x} {
    set cell [lindex [lib::groups $g cell] 0]
    set ci [lsearch -exact [lib::body $g] $cell]
    set p [lib::group $cell pin $pin]
    set pi [lsearch -exact [lib::body $cell] $p]
    set t [lindex [lib::groups $p timing] $n]
    set ti [lsearch -exact [lib::body $p] $t]
    set tb [lib::group $t $table]
    set bi [lsearch -exact [lib::body $t] $tb]
    set vi [lsearch -index 1 [lib::body $tb] values]
    set rows [lindex $tb 3 $vi 2]
    set row [lib::numlist [lindex $rows $i]]
    set v [lindex $row $j]
    lset row $j [format %.10f [expr {$how eq "mul" ? $v * $x : $v + $x}]]
    lset rows $i [join $row ", "]
    lset tb 3 $vi 2 $rows
    lset t 3 $bi $tb; lset p 3 $ti $t; lset cell 3 $pi $p; lset g 3 $ci $cell
    return $g
}

proc drop {g type name} {
    set body [lib::body $g]
    set i 0
    foreach it $body {
        if {[lindex $it 0] eq "group"} {
            if {[lindex $it 1] eq $type && ($name eq "" || [lindex $it 2 0] eq $name)} {
                return [list 1 [lreplace $g 3 3 [lreplace $body $i $i]]]
            }
            lassign [drop $it $type $name] done sub
            if {$done} { lset g 3 $i $sub; return [list 1 $g] }
        }
        incr i
    }
    return [list 0 $g]
}

set f [open $in]; set text [read $f]; close $f
if {$op eq "sub"} {
    lassign $args re rep
    if {![regsub -- $re $text $rep text]} { puts stderr "mutate: '$re' not found"; exit 2 }
    set f [open $out w]; puts -nonewline $f $text; close $f
    exit 0
}
set lib [lib::parse $text]
switch -- $op {
    none  {}
    scale { set lib [scale $lib [lindex $args 0]] }
    entry { set lib [entry $lib {*}$args] }
    drop  {
        lassign [drop $lib [lindex $args 0] [lindex $args 1]] done lib
        if {!$done} { puts stderr "mutate: no group $args"; exit 2 }
    }
    default { puts stderr "mutate: unknown operation $op"; exit 2 }
}
lw::group $lib
set f [open $out w]; puts -nonewline $f $lw::out; close $f
