# CDL of a cell from Magic's LVS netlist, in the kit's CDL conventions: a *.PININFO
# line from the .mag's port classes, M devices with the kit's short model names.
# Usage: tclsh cdl.tcl LVS.spice CELL.mag OUT.cdl
lassign $argv spice mag out
set f [open $mag]; set txt [read $f]; close $f
set dir {}
set name ""
foreach line [split $txt \n] {
    if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> n]} { set name $n; continue }
    if {$name ne "" && [regexp {^port \d+ \S+ \S+ (\S+)} $line -> class]} {
        dict set dir $name [expr {$class eq "output" ? "O" : ($class eq "input" ? "I" : "B")}]
    }
    set name ""
}
set f [open $spice]; set lines [split [read $f] \n]; close $f
set o [open $out w]
foreach line $lines {
    if {[regexp -nocase {^\.subckt (\S+) (.*)$} $line -> cell ports]} {
        puts $o ".SUBCKT $cell $ports"
        set info {}
        foreach p $ports { lappend info "$p:[expr {[dict exists $dir $p] ? [dict get $dir $p] : "B"}]" }
        puts $o "*.PININFO [join $info]"
    } elseif {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) (.*)$} $line -> id d g s b model params]} {
        puts $o "M$id $d $g $s $b $model $params"
    } elseif {[regexp -nocase {^\.ends} $line]} {
        puts $o ".ENDS"
    } elseif {[string match "*NGSPICE*" $line]} {
        puts $o "* CDL from Magic's extraction"
    } else {
        puts $o $line
    }
}
close $o
