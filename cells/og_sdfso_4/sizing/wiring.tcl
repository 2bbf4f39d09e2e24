# Per-net wiring capacitance of a Magic C-only extraction (extract_v0.tcl), named by the
# schematic's nets, for the table in bench.tcl.
#   tclsh cells/og_sdfso_4/sizing/wiring.tcl EXTRACTED.spice SCHEMATIC.spice
# SCHEMATIC: the schematic of the same commit as the layout (devices are matched by W):
#   git show 0f7fb0f:cells/og_sdfso_4/og_sdfso_4.spice > $SCRATCH/v0/og_sdfso_4.spice
# The layout labels only the ports and m1 m2 s1 s2; every other net is named by matching
# devices (model, W, gate, unordered source/drain) against the schematic until each
# extracted net has exactly one schematic name. A net's figure is the sum of every
# capacitor on it: to ground, supplies, wells and (counted on both nets) to other signals.
if {[llength $argv] != 2} { puts stderr "usage: wiring.tcl EXTRACTED.spice SCHEMATIC.spice"; exit 2 }
lassign $argv ext sch

proc devices {path} {
    set f [open $path]; set t [read $f]; close $f
    regsub -all {\n\+} $t " " t
    set devs {}; set caps {}
    foreach line [split $t \n] {
        set w [string tolower [lindex $line 0]]
        if {[string index $w 0] eq "x" && [llength $line] >= 6} {
            lassign $line - d g s b model
            set W ""
            foreach p [lrange $line 6 end] { if {[regexp -nocase {^w=([0-9.e+-]+)$} $p -> W]} break }
            lappend devs [list $model [format %.3f $W] $g $d $s]
        } elseif {[string index $w 0] eq "c" && [llength $line] >= 4} {
            set v [lindex $line 3]
            if {![regexp {^([0-9.e+-]+)f?$} $v -> n]} { error "unexpected capacitor value $v" }
            lappend caps [list [lindex $line 1] [lindex $line 2] $n]
        }
    }
    return [list $devs $caps]
}

lassign [devices $ext] edevs caps
lassign [devices $sch] sdevs -
set map [dict create]
foreach d $sdevs { foreach n [lrange $d 2 4] { dict set snets $n 1 } }
foreach d $edevs { foreach n [lrange $d 2 4] { if {[dict exists $snets $n]} { dict set map $n $n } } }

# every extension of MAP (extracted -> schematic) that matches device E to S
proc unify {map e s} {
    lassign $e em ew eg ed es
    lassign $s sm sw sg sd ss
    set out {}
    if {$em ne $sm || $ew ne $sw} { return $out }
    foreach order [list [list $ed $es] [list $es $ed]] {
        set m $map; set ok 1
        foreach a [concat $eg $order] b [list $sg $sd $ss] {
            if {[dict exists $m $a]} { if {[dict get $m $a] ne $b} { set ok 0; break }
            } elseif {$b in [dict values $m]} { set ok 0; break
            } else { dict set m $a $b }
        }
        if {$ok} { lappend out $m }
    }
    return $out
}
set changed 1
while {$changed} {
    set changed 0
    foreach s $sdevs {
        set ext_maps {}
        # a device whose source and drain could be either way says nothing yet
        foreach e $edevs { lappend ext_maps {*}[unify $map $e $s] }
        if {[llength [lsort -unique $ext_maps]] == 1 && [lindex $ext_maps 0] ne $map} {
            set map [lindex $ext_maps 0]; set changed 1
        }
    }
}
foreach e $edevs { foreach n [lrange $e 2 4] {
    if {![dict exists $map $n]} { puts stderr "net $n of the extraction has no schematic name"; exit 1 } } }

array set tot {}
foreach c $caps {
    lassign $c a b v
    foreach n [list $a $b] { if {[dict exists $map $n]} { set tot([dict get $map $n]) [expr {[info exists tot([dict get $map $n])] ? $tot([dict get $map $n]) + $v : $v}] } }
}
foreach n [lsort [array names tot]] {
    set en [lsearch -inline [lmap {k v} $map {if {$v eq $n} {set k} else continue}] *]
    puts [format "%-5s %7.3f fF   (extracted net %s)" $n $tot($n) $en]
}
