# The block's physical gates, shared by the flow (flow.tcl) and the tests (check.tcl).
# Each returns a dict with "fail" (0 or 1) and the measured figures.

# Pin access: an unreachable pin stops pin access with a Tcl error
# ([ERROR DRT-0073] No access point, once per master and orientation); a clean run
# prints "#stdCellPinNoAp = 0". Runs CMD (pin_access or detailed_route ...) and
# reads both. A count that is not printed is a failure, never zero. "violations" is
# the router's own last count (-1 when it printed none: pin_access alone).
proc og::gate_pin_access {cmd} {
    utl::teeStringBegin
    set rc [catch {uplevel #0 $cmd} err]
    set log [utl::teeStringEnd]
    set noap -1
    regexp -line {^#stdCellPinNoAp\s*=\s*(\d+)} $log -> noap
    set macro -1
    regexp -line {^#macroNoAp\s*=\s*(\d+)} $log -> macro
    set viol -1
    foreach {- n} [regexp -all -inline -line {Number of violations = (\d+)\.} $log] { set viol $n }
    set e0073 [regexp -all {DRT-0073} "$log\n$err"]
    set fail [expr {$rc != 0 || $e0073 > 0 || $noap != 0 || $macro != 0}]
    return [dict create fail $fail error $rc drt0073 $e0073 stdCellPinNoAp $noap macroNoAp $macro \
                violations $viol message [expr {$rc ? $err : ""}]]
}

# Detailed-routing violations: markers in a TritonRoute DRC report file. The router
# writes an empty file when it finds nothing, so an empty report is only believed
# when the router's own count (TOOL) is 0 as well; a missing report, a line that is
# not part of a marker, a marker cut short or a count other than TOOL is an error.
proc og::drc_markers {file tool} {
    if {![file exists $file]} { error "DRC report $file missing" }
    if {![string is integer -strict $tool] || $tool < 0} {
        error "no router count of violations to check DRC report $file against"
    }
    set fh [open $file]; set t [read $fh]; close $fh
    set n 0; set open 0; set k 0
    foreach l [split $t \n] {
        incr k
        if {[regexp {^\s*violation type:\s*\S} $l]} {
            if {$open} { error "DRC report $file: marker $n ends before its bbox (line $k)" }
            incr n; set open 1
        } elseif {$open && [regexp {^\s+bbox = \([^)]*\) - \([^)]*\) on Layer \S+\s*$} $l]} {
            set open 0
        } elseif {$open && [regexp {^\s+\w[\w ]*:} $l]} {
            # another field of the open marker (srcs: ...)
        } elseif {[string trim $l] ne ""} {
            error "DRC report $file: unparsable line $k: [string range $l 0 60]"
        }
    }
    if {$open} { error "DRC report $file: marker $n is cut short (no bbox)" }
    if {$n != $tool} { error "DRC report $file lists $n markers, the router counted $tool" }
    return $n
}
# Independent check of the routed database with TritonRoute's checker; its markers
# are also kept in the block (category DRC), the count the report must match.
proc og::gate_drc {file} {
    file delete $file
    drt::check_drc -output_file $file
    set cat [[ord::get_db_block] findMarkerCategory DRC]
    set tool [expr {$cat eq "NULL" ? -1 : [$cat getMarkerCount]}]
    set n [og::drc_markers $file $tool]
    return [dict create fail [expr {$n != 0}] violations $n]
}

# Placement legal: check_placement (sites, overlaps, rows) plus what it does not
# look at (with OpenROAD 26Q2 it passes an og_sdfso_4 moved two hd rows up, MX on an R0 row:
# test 34, case dy2o): the instance orientation must be its row's, or that mirrored
# about Y (which keeps the rails where they are); every instance placed, on a site.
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
    set bad 0; set unplaced 0; set nosite 0; set n 0; set msgs {}
    foreach inst [$block getInsts] {
        incr n
        if {[$inst getPlacementStatus] ni {PLACED FIRM LOCKED FIXED COVER}} {
            incr unplaced
            if {[llength $msgs] < $maxmsg} { lappend msgs "[$inst getName]: not placed" }
            continue
        }
        set site [[$inst getMaster] getSite]
        if {$site eq "NULL"} {
            # every cell of the block sits in rows: one without a site cannot be checked
            incr nosite
            if {[llength $msgs] < $maxmsg} { lappend msgs "[$inst getName] ([[$inst getMaster] getName]): master has no site" }
            continue
        }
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
    if {$n == 0} { lappend msgs "no instances" }
    return [dict create fail [expr {$dpl || $bad || $unplaced || $nosite || $n == 0}] check_placement $dpl \
                orientation_bad $bad unplaced $unplaced no_site $nosite instances $n msgs $msgs]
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
