# The block's physical gates, shared by the flow (flow.tcl) and the tests (check.tcl).
# Each returns a dict with "fail" (0 or 1) and the measured figures.

# Pin access: an unreachable pin stops pin access with a Tcl error
# ([ERROR DRT-0073] No access point, once per master and orientation); a clean run
# prints "#stdCellPinNoAp = 0". Runs CMD (pin_access or detailed_route ...) and
# reads both.
proc og::gate_pin_access {cmd} {
    utl::teeStringBegin
    set rc [catch {uplevel #0 $cmd} err]
    set log [utl::teeStringEnd]
    set noap -1
    regexp -line {^#stdCellPinNoAp\s*=\s*(\d+)} $log -> noap
    set macro -1
    regexp -line {^#macroNoAp\s*=\s*(\d+)} $log -> macro
    set e0073 [regexp -all {DRT-0073} "$log\n$err"]
    set fail [expr {$rc != 0 || $e0073 > 0 || $noap != 0 || $macro > 0}]
    return [dict create fail $fail error $rc drt0073 $e0073 stdCellPinNoAp $noap macroNoAp $macro \
                message [expr {$rc ? $err : ""}]]
}

# Detailed-routing violations: markers in a TritonRoute DRC report file.
proc og::drc_markers {file} {
    if {![file exists $file]} { return 0 }
    set fh [open $file]; set t [read $fh]; close $fh
    return [regexp -all -line {^\s*violation type:} $t]
}
# Independent check of the routed database with TritonRoute's checker.
proc og::gate_drc {file} {
    drt::check_drc -output_file $file
    set n [og::drc_markers $file]
    return [dict create fail [expr {$n != 0}] violations $n]
}

# Placement legal: check_placement (sites, overlaps, rows) plus what it does not
# look at (FACTS.md): the instance orientation must be its row's, or that mirrored
# about Y (which keeps the rails where they are); every instance placed.
proc og::gate_placement {{maxmsg 20}} {
    set block [ord::get_db_block]
    set dpl [catch {check_placement -verbose} err]
    set rows {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        set b [$row getBBox]
        dict lappend rows [[$row getSite] getName],$y [list [$b xMin] [$b xMax] [$row getOrient]]
    }
    set mirror_y {R0 MY MY R0 MX R180 R180 MX}
    set bad 0; set unplaced 0; set n 0; set msgs {}
    foreach inst [$block getInsts] {
        incr n
        if {[$inst getPlacementStatus] ni {PLACED FIRM LOCKED FIXED COVER}} {
            incr unplaced
            if {[llength $msgs] < $maxmsg} { lappend msgs "[$inst getName]: not placed" }
            continue
        }
        set site [[$inst getMaster] getSite]
        if {$site eq "NULL"} continue
        lassign [$inst getLocation] x y
        set o [$inst getOrient]
        set ok 0
        if {[dict exists $rows [$site getName],$y]} {
            foreach r [dict get $rows [$site getName],$y] {
                lassign $r x0 x1 ro
                if {$x >= $x0 && $x < $x1 && ($o eq $ro || $o eq [dict get $mirror_y $ro])} { set ok 1 }
            }
        }
        if {!$ok} {
            incr bad
            if {[llength $msgs] < $maxmsg} {
                lappend msgs "[$inst getName] ([[$inst getMaster] getName] $o at $x $y): no [$site getName] row of that orientation there"
            }
        }
    }
    return [dict create fail [expr {$dpl || $bad || $unplaced}] check_placement $dpl \
                orientation_bad $bad unplaced $unplaced instances $n msgs $msgs]
}

proc og::gate_rails {} {
    set r [og::rail_check]
    dict set r fail [expr {[dict get $r bad] != 0 || [dict get $r pins] == 0}]
    return $r
}

proc og::report_gate {name d} {
    set figs {}
    dict for {k v} $d { if {$k ni {msgs message}} { lappend figs "$k=$v" } }
    puts "gate $name [expr {[dict get $d fail] ? {FAIL} : {pass}}] [join $figs { }]"
    if {[dict exists $d msgs]} { foreach m [dict get $d msgs] { puts "  > $m" } }
    if {[dict exists $d message] && [dict get $d message] ne ""} { puts "  > [dict get $d message]" }
}
