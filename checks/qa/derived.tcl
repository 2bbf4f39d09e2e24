# QA checks on the kit's derived layers, SKY130 design rules, Table C3 (Layers Definitions),
# run by Magic on a cell as built from its committed .mag. The derived layers are Magic's own
# booleans: the CIF output style "table_c3" (checks/qa/table_c3.cifout, spliced by
# checks/qa/qa.mk into a copy of the kit's technology) written flat with "cif flat"; nets are
# Magic's own extraction.
#   Q1  gate, nfet, pfet: gate regions (one a finger) under each well equal the schematic's
#       nfet and pfet counts; a device of the wrong type for its well is named
#   Q3  isolated_tap: no tap of the cell's own that does not abut diff (in the tapped context:
#       the kit's tap cells' taps are reported, not judged)
#   Q4  poly_licon1: every poly contact's licon1 is one, and every poly_licon1 lies on poly
#       (a licon1 is then either a poly contact or a diffusion contact, nothing else)
#   Q2  source_diffusion, drain_diffusion (tapped context): each diffusion the schematic ties
#       to a rail is a source_diffusion, and no other diffusion is one
#   Q5  routing_terminal: every signal pin's pin shapes (port label rectangles on li1 or met1)
#       sized inside the drawing by half the minimum width: non-empty, covering at least
#       pin_access_min crossings of the kit's hd tracks of that layer
#   Q6  floating_met*: every metal net (Magic's extraction) reaches diffusion or tap through
#       the metals, vias and contacts; a pin or rail (a net named by a port) that does not is
#       an exception, named, not a failure
# Env: OG_CELL, OG_MAG (folder of the .mag), OG_SPICE (schematic), OG_TECH (the technology
# with the table_c3 style), OG_OUT (work folder), OG_CHECKS (default: every check built),
# OG_UNMET (UNMET.md: a miss whose row it holds, word for word, prints UNMET and does not
# fail; a row of this script and cell the run does not produce fails as stale),
# OG_WRITE_UNMET=1 (rewrite this script's rows of the cell in OG_UNMET).
# Prints "FIND <check> ..." a finding, "INFO <check> ..." context, "PASS|FAIL|UNMET <check>
# <measured>" a check, and "derived_check <cell>: N checks, N failed". Exit 0 all pass, 1 a
# check failed, 2 a check could not run (missing, empty or garbled input).
source [file join [file dirname [info script]] .. .. common rules.tcl]

namespace eval c3 {
    variable failed {}
    variable count 0
    variable unmet_have {}
    variable unmet_rows {}
    variable unmet_lines {}
    variable n_unmet 0
    variable source checks/qa/derived.tcl
}

# --- geometry: rectangles {x0 y0 x1 y1} in Magic internal units ---------------------------

# The layers of a "cif flat" file: dict layer -> rects. Only boxes are expected (the cells
# are Manhattan); anything else is input this check cannot read, never a silent skip.
proc c3::read_cif {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    set layer ""
    set scale ""
    # one internal unit in nm (the CIF file's unit is 10 nm times a/b of its DS line)
    set unit_nm [expr {round([lindex [cif scale out] 0] * 1e6) / 1000.0}]
    foreach cmd [split [regsub -all {\(.*?\);} $text ""] ";"] {
        set cmd [string trim $cmd]
        if {$cmd eq ""} continue
        switch -regexp -matchvar m -- $cmd {
            {^DS\s+\d+\s+(\d+)\s+(\d+)$} { set scale [expr {10.0 * [lindex $m 1] / [lindex $m 2] / $unit_nm}] }
            {^L\s+(\S+)$} { set layer [lindex $m 1] }
            {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} {
                if {$scale eq "" || $layer eq ""} { error "$path: box before its DS or L line" }
                lassign [lrange $m 1 4] l w cx cy
                set r {}
                foreach v [list [expr {$cx - $l/2.0}] [expr {$cy - $w/2.0}] [expr {$cx + $l/2.0}] [expr {$cy + $w/2.0}]] {
                    set u [expr {$v * $scale}]
                    if {abs($u - round($u)) > 1e-6} { error "$path: layer $layer off the internal grid ($v)" }
                    lappend r [expr {int(round($u))}]
                }
                dict lappend out $layer $r
            }
            {^(DF|E|End|C\s.*|9\s.*|94\s.*|9[0-9]\s.*)$} {}
            default { error "$path: unreadable CIF command '$cmd'" }
        }
    }
    if {$scale eq ""} { error "$path: no DS line (empty or cut CIF)" }
    return $out
}

proc c3::rects {cif layer} {
    if {[dict exists $cif $layer]} { return [dict get $cif $layer] }
    return {}
}

# Two rectangles share area, or an edge of positive length (a corner alone does not count).
proc c3::touch {a b} {
    lassign $a a0 b0 a1 b1
    lassign $b c0 d0 c1 d1
    set ox [expr {min($a1,$c1) - max($a0,$c0)}]
    set oy [expr {min($b1,$d1) - max($b0,$d0)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}
proc c3::overlap {a b} {
    lassign $a a0 b0 a1 b1
    lassign $b c0 d0 c1 d1
    return [expr {min($a1,$c1) > max($a0,$c0) && min($b1,$d1) > max($b0,$d0)}]
}
proc c3::inside {a b} {
    lassign $a a0 b0 a1 b1
    lassign $b c0 d0 c1 d1
    return [expr {$a0 >= $c0 && $b0 >= $d0 && $a1 <= $c1 && $b1 <= $d1}]
}
proc c3::area {rs} {
    set s 0
    foreach r $rs { lassign $r x0 y0 x1 y1; incr s [expr {($x1-$x0)*($y1-$y0)}] }
    return $s
}
proc c3::bbox {rs} {
    set x0 {}; set y0 {}; set x1 {}; set y1 {}
    foreach r $rs {
        lassign $r a b c d
        if {$x0 eq "" || $a < $x0} { set x0 $a }
        if {$y0 eq "" || $b < $y0} { set y0 $b }
        if {$x1 eq "" || $c > $x1} { set x1 $c }
        if {$y1 eq "" || $d > $y1} { set y1 $d }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Regions of a layer: the rectangles grouped by shared area or edge -> list of rect lists.
proc c3::regions {rs} {
    set n [llength $rs]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rs $i] [lindex $rs $j]]} {
                set a [root parent $i]; set b [root parent $j]
                if {$a != $b} { lset parent $a $b }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [root parent $i] [lindex $rs $i] }
    # in reading order (bottom-left first), so that findings come out in a stable order
    return [lsort -command c3::by_ll [dict values $groups]]
}
proc c3::root {pv i} {
    upvar $pv parent
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}
proc c3::by_ll {a b} {
    lassign [bbox $a] ax ay; lassign [bbox $b] bx by
    if {$ay != $by} { return [expr {$ay < $by ? -1 : 1}] }
    return [expr {$ax < $bx ? -1 : ($ax > $bx)}]
}
# A region (rect list) has any rect touching / overlapping any of RS.
proc c3::any {pred region rs} {
    foreach a $region { foreach b $rs { if {[$pred $a $b]} { return 1 } } }
    return 0
}

# um text of internal units
proc c3::um {v} { return [format %.3f [expr {$v * [lindex [cif scale out] 0]}]] }
proc c3::where {rs} {
    lassign [bbox $rs] x0 y0 x1 y1
    return "([um $x0],[um $y0];[um $x1],[um $y1])"
}

# --- verdicts -----------------------------------------------------------------------------

# One check's verdict. ROW {figure target measured}: a miss that UNMET.md may record.
proc c3::verdict {id ok text {row ""}} {
    variable failed; variable count; variable unmet_have; variable unmet_rows; variable n_unmet
    variable source
    incr count
    set tag [expr {$ok ? "PASS" : "FAIL"}]
    if {!$ok && $row ne ""} {
        lassign $row figure target measured
        set r "| $::c3::cell $id $figure | $target | $measured | $source |"
        lappend unmet_rows $r
        if {([info exists ::env(OG_WRITE_UNMET)] && [info exists ::env(OG_UNMET)]) || $r in $unmet_have} {
            set tag UNMET; set ok 1; incr n_unmet
        }
    }
    puts [format "%-5s %-3s %s" $tag $id $text]
    if {!$ok} { lappend failed $id }
}
proc c3::find {id text} { puts "FIND  $id  $text" }
proc c3::note {id text} { puts "INFO  $id  $text" }

proc c3::mine {line} {
    variable source
    set c [lmap x [split [string trim [string trim $line] |] |] {string trim $x}]
    return [expr {[llength $c] == 4 && [lindex $c 3] eq $source && [string match "$::c3::cell *" [lindex $c 0]]}]
}
proc c3::read_unmet {path} {
    variable unmet_have; variable unmet_lines
    if {![file readable $path]} { error "no UNMET file $path" }
    set f [open $path]; set unmet_lines [split [string trimright [read $f] \n] \n]; close $f
    set unmet_have [lmap l $unmet_lines {expr {[mine $l] ? [string trim $l] : [continue]}}]
}
# Rows go at the end of the file's first table (the figures), as common/unmet.py places them.
proc c3::write_unmet {path} {
    variable unmet_lines; variable unmet_rows
    set keep [lmap l $unmet_lines {expr {[mine $l] ? [continue] : $l}}]
    set start [lsearch -regexp $keep {^\|}]
    if {$start < 0} {
        set out [concat $keep $unmet_rows]
    } else {
        set end $start
        while {$end < [llength $keep] && [string index [lindex $keep $end] 0] eq "|"} { incr end }
        set out [concat [lrange $keep 0 [expr {$end-1}]] $unmet_rows [lrange $keep $end end]]
    }
    set f [open $path w]; puts $f [join $out \n]; close $f
    puts "INFO  --  wrote [llength $unmet_rows] rows of $::c3::source for $::c3::cell"
}

# --- inputs ------------------------------------------------------------------------------

# Devices of the cell's schematic: list of {name model nets}; the .subckt must be whole.
proc c3::schematic {path cell} {
    if {![file readable $path]} { error "no schematic $path" }
    set f [open $path]; set raw [split [read $f] \n]; close $f
    set lines {}
    foreach l $raw {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set devs {}; set closed 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "*"} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; continue }
        if {$k eq ".ends" && $in} { set closed 1; break }
        if {$in && [string index $k 0] in {x m}} {
            set pos [lmap t [lrange $w 1 end] {expr {[string first = $t] < 0 ? $t : [continue]}}]
            lappend devs [list [lindex $w 0] [lindex $pos end] [lrange $pos 0 end-1]]
        }
    }
    if {!$closed} { error "schematic $path has no whole .subckt $cell (missing or cut before .ends)" }
    if {![llength $devs]} { error "schematic $path: .subckt $cell holds no device" }
    return $devs
}

proc c3::place {cell x y orient name} {
    box values [og::u $x] [og::u $y] [og::u $x] [og::u $y]
    if {$orient eq "0"} { getcell $cell } else { getcell $cell $orient }
    identify $name
}
proc og::u {um} { return [expr {int(round($um * 200.0))}] }

# The derived layers of the loaded top cell, flat: dict layer -> rects.
proc c3::derive {tag} {
    set path [file join $::c3::out $tag]
    file delete -force $path.cif
    cif ostyle table_c3
    cif flat $path
    if {![file exists $path.cif]} { error "Magic wrote no CIF for $tag" }
    return [read_cif $path.cif]
}

# --- checks ------------------------------------------------------------------------------

proc c3::q1 {cif devs} {
    set nfet [og::r nfet]; set pfet [og::r pfet]
    set sn 0; set sp 0
    foreach d $devs {
        if {[lindex $d 1] eq $nfet} { incr sn } elseif {[lindex $d 1] eq $pfet} { incr sp }
    }
    set gates [regions [rects $cif GATE]]
    set nf [regions [rects $cif NFET]]
    set pf [regions [rects $cif PFET]]
    # a finding: a gate under the well of the other device type (its source/drain diffusion is
    # of the other implant), or a gate region split between the wells
    foreach r $nf { if {[any touch $r [rects $cif PSD]]} { find Q1 "nfet (gate NOT nwell) at [where $r] between p diffusion: a p device outside nwell" } }
    foreach r $pf { if {[any touch $r [rects $cif NSD]]} { find Q1 "pfet (gate AND nwell) at [where $r] between n diffusion: an n device under nwell" } }
    foreach g $gates {
        if {[any overlap $g [rects $cif NWELL]] && [any overlap $g [rects $cif NFET]]} { find Q1 "gate at [where $g] lies partly in nwell and partly outside" }
    }
    if {[llength $nf] != $sn} { find Q1 "nfet regions [llength $nf], the schematic's $nfet devices $sn" }
    if {[llength $pf] != $sp} { find Q1 "pfet regions [llength $pf], the schematic's $pfet devices $sp" }
    verdict Q1 [expr {[llength $nf] == $sn && [llength $pf] == $sp && [llength $gates] == $sn + $sp}] \
        "gate regions [llength $gates]: nfet [llength $nf] (schematic $sn), pfet [llength $pf] (schematic $sp)" \
        [list "gate, nfet, pfet regions" "nfet $sn, pfet $sp (the schematic's)" "nfet [llength $nf], pfet [llength $pf]"]
}

proc c3::q3 {cif frame} {
    set own 0; set ctx 0; set iso_own 0; set iso_ctx 0
    set diff [rects $cif DIFF]
    foreach t [regions [rects $cif TAP]] {
        set abut [any touch $t $diff]
        if {[any overlap $t [list $frame]]} {
            incr own
            if {!$abut} { incr iso_own; find Q3 "isolated_tap of the cell at [where $t]: a tap that does not abut diff" }
        } else {
            incr ctx
            if {!$abut} { incr iso_ctx }
        }
    }
    note Q3 "tapped context: the kit's tap cells give $ctx tap regions outside the cell, $iso_ctx of them isolated_tap (not judged)"
    verdict Q3 [expr {$iso_own == 0}] "isolated_tap in the cell: $iso_own (taps of the cell's own: $own)" \
        [list "isolated_tap" "none in the cell" "$iso_own"]
}

proc c3::q4 {cif} {
    set cuts [regions [rects $cif LICON]]
    set sdt [rects $cif LICSDT]; set poly [rects $cif POLY]; set pc [rects $cif PCON]
    set npl 0; set npc 0; set bad 0
    foreach c $cuts {
        set pl [expr {![any overlap $c $sdt]}]
        set ispc [any overlap $c $pc]
        incr npl $pl; incr npc $ispc
        if {$ispc && !$pl} { incr bad; find Q4 "licon1 of a poly contact at [where $c] overlaps (diff or tap) NOT poly: not a poly_licon1" }
        if {$pl} {
            # a poly_licon1 must lie on poly, or it is a licon1 on neither poly nor diffusion
            set on 0
            foreach r $c { set on [expr {$on + [area [clip $r $poly]]}] }
            if {$on != [area $c]} { incr bad; find Q4 "poly_licon1 at [where $c] is not on poly: a licon1 that is neither a poly nor a diffusion contact" }
        }
    }
    verdict Q4 [expr {$bad == 0 && [llength $cuts] > 0}] \
        "licon1 cuts [llength $cuts]: poly_licon1 $npl, of poly contacts $npc; findings $bad" \
        [list "poly_licon1" "every poly contact's licon1 one, each on poly" "$bad findings"]
}
# The part of rect R covered by RS (RS disjoint, as Magic writes one layer).
proc c3::clip {r rs} {
    lassign $r a0 b0 a1 b1
    set out {}
    foreach s $rs {
        lassign $s c0 d0 c1 d1
        set x0 [expr {max($a0,$c0)}]; set y0 [expr {max($b0,$d0)}]
        set x1 [expr {min($a1,$c1)}]; set y1 [expr {min($b1,$d1)}]
        if {$x1 > $x0 && $y1 > $y0} { lappend out [list $x0 $y0 $x1 $y1] }
    }
    return $out
}

# floating_met*: Magic's extraction (one node a net, through every metal, via and contact)
# gives each net's area in each resistance class of the technology; a net with metal area and
# no diffusion or tap area reaches no diffusion or tap. (Magic's "select net" was tried first:
# it joins two shapes one internal unit apart, so a metal island one grid step from a rail
# read as the rail's; the extractor keeps them apart.) A net named by a port (a pin or a rail)
# is an exception, named.
proc c3::q6 {cif mag tech} {
    # resistance classes of the technology's first extraction style (the one Magic uses), in order
    set f [open $tech]; set lines [split [read $f] \n]; close $f
    set classes {}; set in 0; set styles 0
    foreach l $lines {
        if {[regexp {^extract\s*$} $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^end\s*$} $l]} break
        if {[regexp {^\s*style\s} $l]} { if {[incr styles] > 1} break; continue }
        # the style's first variant only (each variant lists the same classes again)
        if {[regexp {^\s*variants?\s} $l] && [llength $classes]} break
        if {[regexp {^\s*resist\s+\(?([^)/\s]+)\)?/} $l -> types]} { lappend classes $types }
    }
    set diffc {}; set metc {}
    set i 0
    foreach c $classes {
        if {[regexp {diff|nsd|psd} $c]} { lappend diffc $i }
        if {[regexp {^allm([1-5])$} $c -> k]} { lappend metc $i met$k }
        incr i
    }
    if {![llength $diffc] || [llength $metc] != 10} { error "no diffusion or metal resistance classes in $tech" }
    set dir [file join $::c3::out ext]
    file delete -force $dir; file mkdir $dir
    set here [pwd]; cd $dir
    load $mag
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract all
    cd $here
    set ext [file join $dir [file tail $mag].ext]
    if {![file readable $ext]} { error "Magic wrote no extraction of [file tail $mag]" }
    set f [open $ext]; set lines [split [read $f] \n]; close $f
    set ports {}
    foreach l $lines { if {[regexp {^port\s+"([^"]+)"} $l -> p]} { lappend ports $p } }
    set float 0; set excused {}; set n 0
    foreach l $lines {
        if {![regexp {^node\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+(.*)$} $l -> name x y type rest]} continue
        set ap [regexp -all -inline {\S+} $rest]
        set metals {}
        foreach {k m} $metc { if {[lindex $ap [expr {2*$k}]] > 0} { lappend metals $m } }
        if {![llength $metals]} continue
        incr n
        set reach 0
        foreach k $diffc { if {[lindex $ap [expr {2*$k}]] > 0} { set reach 1 } }
        if {$reach} continue
        if {$name in $ports} {
            lappend excused "$name ([join $metals /])"
            note Q6 "exception: [join $metals /] of port $name (from ([um $x],[um $y])) reaches no diffusion or tap: a pin or rail shape"
        } else {
            incr float
            find Q6 "floating_[join $metals /] at ([um $x],[um $y]): a net of [join $metals /] that reaches no diffusion or tap"
        }
    }
    set regs 0
    foreach layer {MET1 MET2 MET3 MET4 MET5} { incr regs [llength [regions [rects $cif $layer]]] }
    verdict Q6 [expr {$float == 0 && $n > 0}] \
        "metal regions $regs in $n nets, floating $float, exceptions [llength $excused][expr {[llength $excused] ? " ([join $excused {; }])" : ""}]" \
        [list "floating_met" "none but pin and rail shapes" "$float"]
}

# source_diffusion / drain_diffusion, in the tapped context: each region of diff NOT poly of
# the cell, its well, and the taps sharing an edge with it; its net from Magic's "select net"
# started on the region (the labels the net carries). A diffusion the schematic ties to a rail
# (a rail of the template that the schematic puts on a device's source or drain) must be a
# source_diffusion, and a source_diffusion must be such a diffusion.
proc c3::q2 {cif frame mag devs} {
    set railnames [lmap {n y} [og::r rails] {set n}]
    set railsd {}
    foreach d $devs {
        lassign $d name model nets
        foreach n [list [lindex $nets 0] [lindex $nets 2]] { if {$n in $railnames && $n ni $railsd} { lappend railsd $n } }
    }
    if {![llength $railsd]} { error "the schematic ties no device's source or drain to a rail ([join $railnames /])" }
    set nw [rects $cif NWELL]
    set taps [lmap t [regions [rects $cif TAP]] {list $t [any overlap $t $nw]}]
    load $mag
    set nsrc 0; set ndrn 0; set nrail 0; set nrailsrc 0; set bad 0; set n 0
    foreach r [regions [rects $cif SDIFF]] {
        if {![any overlap $r [list $frame]]} continue
        incr n
        set well [any overlap $r $nw]
        set same 0; set opp 0
        foreach t $taps {
            lassign $t tr tw
            if {[any touch $r $tr]} { if {$tw == $well} { set same 1 } else { set opp 1 } }
        }
        set src $same
        set drn [expr {!$same || $opp}]
        incr nsrc $src; incr ndrn $drn
        # the net: from the middle of the region's first rectangle, on whatever type is there
        lassign [lindex $r 0] x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2}]; set cy [expr {($y0 + $y1) / 2}]
        box values $cx $cy [expr {$cx + 1}] [expr {$cy + 1}]
        select clear; select area
        set types [lmap t [lindex [what -list] 0] {expr {[regexp {diff} $t] ? $t : [continue]}}]
        select clear
        if {[llength $types] != 1} { error "no single diffusion type at ([um $cx],[um $cy]) of the region at [where $r]: $types" }
        select net [lindex $types 0]
        set labels [lsort -unique [lmap l [lindex [what -list] 1] {lindex $l 0}]]
        select clear
        set rail [lmap l $labels {expr {$l in $railsd ? $l : [continue]}}]
        set net [expr {[llength $labels] ? [join $labels /] : "an unlabelled net"}]
        set kind [expr {$src && $drn ? "both source_diffusion and drain_diffusion" : ($src ? "source_diffusion" : "drain_diffusion")}]
        set why [expr {$src ? "abuts a tap of its well" : "abuts no tap of its well"}][expr {$opp ? " and one of the other well" : ""}]
        if {[llength $rail]} {
            incr nrail
            if {$src && !$drn} { incr nrailsrc } else { incr bad; find Q2 "diffusion at [where $r] ([expr {$well ? "nwell" : "pwell"}]) on rail [join $rail /] is $kind: $why" }
        } elseif {$src} {
            incr bad; find Q2 "diffusion at [where $r] on $net, no rail, is $kind: $why"
        }
    }
    if {!$n} { error "no diffusion of the cell's own in the tapped context" }
    note Q2 "diffusion regions of the cell $n: source_diffusion $nsrc, drain_diffusion $ndrn; taps in the tapped context [llength $taps]"
    verdict Q2 [expr {$bad == 0}] \
        "rail diffusions that are source_diffusion: $nrailsrc of $nrail; source_diffusion off the rails: [expr {$nsrc - $nrailsrc}]; source $nsrc, drain $ndrn of $n" \
        [list "source_diffusion on the rails" "every rail diffusion a source_diffusion, no other" "$nrailsrc of $nrail, [expr {$nsrc - $nrailsrc}] other"]
}

# Signal ports of the schematic's .subckt: its ports less the template's rails and the
# devices' body nets (their 4th terminals).
proc c3::signal_ports {path cell devs} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { error "schematic $path has no .subckt $cell" }
    set rails [lmap {n y} [og::r rails] {set n}]
    set body [lsort -unique [lmap d $devs {lindex $d 2 3}]]
    return [lmap p $ports {expr {$p in $rails || $p in $body ? [continue] : $p}}]
}

# Port labels of a .mag: list of {text layer x0 y0 x1 y1} (internal units: the file's own).
proc c3::port_labels {mag} {
    set f [open $mag]; set lines [split [read $f] \n]; close $f
    if {![regexp {magscale 1 2} [join [lrange $lines 0 5] " "]]} { error "$mag: not in internal units (magscale 1 2)" }
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+(?:.*\s)?(\S+)$} $l -> layer a b c d text]
            && [string match "port *" [lindex $lines [expr {$i + 1}]]]} {
            lappend out [list $text $layer $a $b $c $d]
        }
    }
    return $out
}

# routing_terminal of every signal pin: the pin shapes (port label rectangles) of each layer
# painted as "comment" on the cell in memory, the terminal layer read back; a point is on the
# terminal when the grid-step square around it lies in the layer (see table_c3.cifout), and
# the access points are the crossings of the layer's hd tracks (the kit's tracks file) in the
# frame that lie on it.
proc c3::q5 {frame mag signals} {
    set labels [port_labels $mag.mag]
    set kit [og::kit]
    set f [open [file join $kit [og::r tracks_file]]]; set tr [read $f]; close $f
    set amin [og::r pin_access_min]
    set g 1
    lassign $frame fx0 fy0 fx1 fy1
    set bad 0; set figs {}
    foreach {mlayer layer term} {locali li1 LITERM metal1 met1 M1TERM} {
        set mine [lmap l $labels {expr {[lindex $l 1] eq $mlayer && [lindex $l 0] in $signals ? $l : [continue]}}]
        if {![llength $mine]} continue
        foreach axis {X Y} {
            if {![regexp -line "^$layer\\s+$axis\\s+(\\S+)\\s+(\\S+)\\s*$" $tr -> off pitch]} { error "no $layer $axis tracks in the kit's [og::r tracks_file]" }
            set t($axis) {}
            for {set v [og::u $off]} {$v <= ($axis eq "X" ? $fx1 : $fy1)} {incr v [og::u $pitch]} { lappend t($axis) $v }
        }
        load $mag
        select top cell; erase comment
        foreach l $mine { box values {*}[lrange $l 2 5]; paint comment }
        set cif [derive q5_$layer]
        select top cell; erase comment
        set T [rects $cif $term]
        foreach s $signals {
            set pins [lmap l $mine {expr {[lindex $l 0] eq $s ? [lrange $l 2 5] : [continue]}}]
            if {![llength $pins]} continue
            set mt [lmap r $T {expr {[any overlap [list $r] $pins] ? $r : [continue]}}]
            set nonempty 0
            foreach r $mt {
                lassign $r x0 y0 x1 y1
                for {set x [expr {$x0 + $g}]} {$x <= $x1 - $g && !$nonempty} {incr x} {
                    for {set y [expr {$y0 + $g}]} {$y <= $y1 - $g} {incr y} {
                        if {[area [clip [list [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]] $mt]] == 4*$g*$g} { set nonempty 1; break }
                    }
                }
                if {$nonempty} break
            }
            set pts {}
            foreach x $t(X) {
                foreach y $t(Y) {
                    if {[area [clip [list [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]] $mt]] == 4*$g*$g} { lappend pts "([um $x],[um $y])" }
                }
            }
            set ok [expr {$nonempty && [llength $pts] >= $amin}]
            set text "$s on $layer: [llength $pins] pin shape(s), terminal [expr {$nonempty ? "non-empty" : "empty"}], [llength $pts] on-grid access point(s) [join $pts { }]"
            lappend figs "$s [llength $pts]"
            if {!$ok} {
                incr bad
                find Q5 $text
                lappend ::c3::q5rows [list "routing_terminal $s" "non-empty, >= $amin on-grid access points (pin_access_min)" "[expr {$nonempty ? "" : "empty, "}][llength $pts]"]
            } else { note Q5 $text }
        }
    }
    set missing [lmap s $signals {expr {[lsearch -index 0 $labels $s] < 0 ? $s : [continue]}}]
    foreach s $missing { incr bad; find Q5 "$s: no pin shape (no port label of that name)" }
    if {![llength $signals]} { error "the schematic has no signal port" }
    return [list $bad $figs $missing]
}

# --- main ----------------------------------------------------------------------------------

if {[catch {
    set kit [og::kit]
    set c3::cell $env(OG_CELL)
    set c3::out [file normalize $env(OG_OUT)]
    set cell $c3::cell
    file mkdir $c3::out
    # the checks wired into CI; a run of all of them also judges UNMET.md's rows for staleness
    set built {Q1 Q3 Q4 Q6 Q2 Q5}
    set checks [expr {[info exists env(OG_CHECKS)] ? $env(OG_CHECKS) : $built}]
    if {[info exists env(OG_UNMET)]} { c3::read_unmet $env(OG_UNMET) }
    # rewriting the rows needs every check's rows: a run of some would drop the others'
    if {[info exists env(OG_WRITE_UNMET)] && (![info exists env(OG_UNMET)] || $checks ne $built)} {
        error "OG_WRITE_UNMET needs OG_UNMET and a run of every check ($built)"
    }
    if {![file readable $env(OG_TECH)]} { error "no technology $env(OG_TECH) (make qa-tech builds it)" }
    tech load $env(OG_TECH) -noprompt
    if {"table_c3" ni [cif listall ostyle]} { error "technology $env(OG_TECH) has no table_c3 output style" }
    snap internal
    addpath $kit/libs.ref/[og::r hd_lib]/mag
    set mag [file join [file normalize $env(OG_MAG)] $cell.mag]
    if {![file readable $mag] || [file size $mag] == 0} { error "no cell $mag" }
    # load by path: a stray .mag of the same name elsewhere must never be picked up
    load [file rootname $mag]
    set bb [property FIXED_BBOX]
    if {[llength $bb] != 4} { error "$cell has no FIXED_BBOX (not a library cell, or a garbled one)" }
    set frame $bb
    set alone [c3::derive alone]
    # a cell without diffusion or poly is no cell of the library: nothing to judge is never a pass
    foreach l {DIFF POLY} { if {![llength [c3::rects $alone $l]]} { error "$cell has no $l: empty or garbled layout" } }

    # tapped context (as the DRC gate's): the kit's tap cell at each end of both rows
    set w [expr {[lindex $bb 2] / 200.0}]
    set row [og::r row_height]
    load ${cell}_c3_tapped -force
    c3::place $cell 0 0 0 dut
    for {set r 0} {$r < 2} {incr r} {
        set o [expr {$r ? "v" : "0"}]
        c3::place [og::r tap_cell] -[og::r site_width] [expr {$r * $row}] $o tl$r
        c3::place [og::r tap_cell] $w [expr {$r * $row}] $o tr$r
    }
    set tapped [c3::derive tapped]
    if {![llength [c3::rects $tapped TAP]]} { error "the tapped context has no tap: the kit's [og::r tap_cell] was not found" }
    load [file rootname $mag]

    foreach q $checks {
        switch $q {
            Q1 { c3::q1 $alone [c3::schematic $env(OG_SPICE) $cell] }
            Q3 { c3::q3 $tapped $frame }
            Q4 { c3::q4 $alone }
            Q6 { c3::q6 $alone [file rootname $mag] $env(OG_TECH) }
            Q2 { c3::q2 $tapped $frame [file rootname $mag] [c3::schematic $env(OG_SPICE) $cell] }
            Q5 {
                set devs [c3::schematic $env(OG_SPICE) $cell]
                set c3::q5rows {}
                lassign [c3::q5 $frame [file rootname $mag] [c3::signal_ports $env(OG_SPICE) $cell $devs]] bad figs missing
                # one verdict a pin: each pin's miss is a row of its own in UNMET.md
                foreach r $c3::q5rows { c3::verdict Q5 0 "[lindex $r 0]: [lindex $r 2] access points" $r }
                foreach m $missing { c3::verdict Q5 0 "routing_terminal $m: no pin shape" }
                if {![llength $c3::q5rows] && ![llength $missing]} { c3::verdict Q5 1 "every signal pin's routing_terminal non-empty with >= [og::r pin_access_min] on-grid access points: [join $figs {, }]" }
            }
            default { error "unknown check '$q'" }
        }
    }
    if {[info exists env(OG_UNMET)]} {
        if {[info exists env(OG_WRITE_UNMET)]} {
            c3::write_unmet $env(OG_UNMET)
        } elseif {$checks eq $built} {
            # stale rows: only a run of every check can tell which rows it no longer produces
            set stale [lmap r $c3::unmet_have {expr {$r in $c3::unmet_rows ? [continue] : $r}}]
            c3::verdict rows [expr {![llength $stale]}] "UNMET.md: [llength $c3::unmet_have] rows of $c3::source for $cell[expr {[llength $stale] ? "; stale: [join $stale { ; }]" : ""}]"
        }
    }
    puts "derived_check $cell: $c3::count checks, [llength $c3::failed] failed[expr {[llength $c3::failed] ? ": [join [lsort -unique $c3::failed]]" : ""}][expr {$c3::n_unmet ? ", $c3::n_unmet unmet (recorded in UNMET.md)" : ""}]"
    if {[llength $c3::failed]} { exit 1 }
} err]} {
    puts "ERROR $err"
    puts stderr "derived.tcl: $err"
    exit 2
}
quit -noprompt
