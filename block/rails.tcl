# Rail check: every VPWR and VGND pin shape on the rail layer, of every instance,
# must lie inside a special wire of the same net on that layer, and touch no special
# wire of another net. pdngen, check_placement and DRT stay silent when rails are
# swapped under double-height cells; this check does not. (OpenROAD 26Q2, test 33's small
# design with the OGLE rows kept in for pdngen: no pdngen warning, check_placement clean,
# detailed routing 0 violations; this check: 31 bad shapes among the 104 VPWR/VGND pins.)
# og::rail_check -> dict: pins (pin terminals checked), shapes (shapes checked),
# bad (shapes that fail, plus terminals with no rail-layer shape), msgs (first few).
proc og::rail_check {{maxmsg 20}} {
    set block [ord::get_db_block]
    set layer [[[ord::get_db] getTech] findLayer [og::r rail_layer]]
    set boxes {}
    foreach net [$block getNets] {
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {[$b isVia] || [$b getTechLayer] ne $layer} continue
                dict lappend boxes [$net getName] [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
            }
        }
    }
    set pins 0; set shapes 0; set bad 0; set msgs {}
    foreach inst [$block getInsts] {
        set t [$inst getTransform]
        foreach it [$inst getITerms] {
            set mt [$it getMTerm]
            if {[$mt getName] ni {VPWR VGND}} continue
            incr pins
            set where "[$inst getName]/[$mt getName] ([[$inst getMaster] getName] [$inst getOrient])"
            set net [$it getNet]
            set netname [expr {$net eq "NULL" ? "" : [$net getName]}]
            set n 0
            foreach mpin [$mt getMPins] {
                foreach g [$mpin getGeometry] {
                    if {[$g isVia] || [$g getTechLayer] ne $layer} continue
                    incr n; incr shapes
                    set s [og::transform_box $t [$g xMin] [$g yMin] [$g xMax] [$g yMax]]
                    set why [og::rail_shape_fault $s $netname $boxes]
                    if {$why ne ""} {
                        incr bad
                        if {[llength $msgs] < $maxmsg} { lappend msgs "$where net '$netname' shape $s: $why" }
                    }
                }
            }
            if {$n == 0} {
                incr bad
                if {[llength $msgs] < $maxmsg} { lappend msgs "$where: no [og::r rail_layer] shape" }
            }
        }
    }
    return [dict create pins $pins shapes $shapes bad $bad msgs $msgs]
}

# box in master coordinates -> {x0 y0 x1 y1} in the block (the instance's transform)
proc og::transform_box {t x0 y0 x1 y1} {
    set xs {}; set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        set p [odb::new_Point $x $y]
        $t apply $p
        lappend xs [$p getX]; lappend ys [$p getY]
        odb::delete_Point $p
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# "" when the shape s lies inside one box of net and overlaps no box of another net
proc og::rail_shape_fault {s net boxes} {
    lassign $s x0 y0 x1 y1
    if {$net eq ""} { return "pin not connected" }
    set inside 0
    dict for {n bl} $boxes {
        foreach b $bl {
            lassign $b bx0 by0 bx1 by1
            if {$n eq $net} {
                if {$bx0 <= $x0 && $by0 <= $y0 && $x1 <= $bx1 && $y1 <= $by1} { set inside 1 }
            } elseif {$x0 < $bx1 && $bx0 < $x1 && $y0 < $by1 && $by0 < $y1} {
                return "overlaps a rail of net $n"
            }
        }
    }
    if {!$inside} { return "not inside any rail of its net" }
    return ""
}

proc og::report_rails {r} {
    puts "rail check: [dict get $r pins] pin terminals, [dict get $r shapes] shapes, [dict get $r bad] bad"
    foreach m [dict get $r msgs] { puts "  > $m" }
}
