# Extraction procedures shared by views.tcl and lvs_netlist.tcl.

# LVS netlist: devices and connectivity only.
proc og::lvs_netlist {cell out} {
    file mkdir $out/lvs
    cd $out/lvs
    extract path $out/lvs
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice -p $out/lvs -o $out/$cell.lvs.spice
}

# R+C netlist for characterisation ('ext2spice lvs' resets the thresholds, so it comes
# before them; extresist finds nothing unless the top cell is selected).
proc og::rc_netlist {cell out} {
    file mkdir $out/rcx
    cd $out/rcx
    extract path $out/rcx
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim -p $out/rcx
    extresist tolerance 10
    select top cell
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p $out/rcx -o $out/$cell.rcx.spice
    og::canonical_caps $out/$cell.rcx.spice
}

# Magic writes the coupling capacitors of an R+C netlist in an order (and with node pairs
# turned) that changes from run to run; ngspice's results then move in the 7th digit, so
# two builds would give Liberty files that differ. The capacitors are rewritten in one
# order: nodes of each sorted, lines sorted, numbered again, in the place of the first.
proc og::canonical_caps {path} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set caps {}; set out {}; set at -1
    foreach l $lines {
        if {[regexp {^C[0-9]+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> a b v]} {
            if {$at < 0} { set at [llength $out] }
            lappend caps [list {*}[lsort [list $a $b]] $v]
        } else {
            lappend out $l
        }
    }
    if {$at < 0} return
    set k 0; set cl {}
    foreach c [lsort $caps] { lappend cl "C$k [join $c { }]"; incr k }
    set f [open $path w]; puts -nonewline $f [join [linsert $out $at {*}$cl] \n]; close $f
}
