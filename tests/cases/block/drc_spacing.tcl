# Deliberate test bug at OG_CASE_DELTA=-5 (its passing twin at 0), applied to the loaded
# design in a copy of block/check.tcl (check_copy.sh): breaks met1 spacing by one grid step.
# Case for the detailed-routing check: a routed met1 wire of a new net laid parallel
# to the bottom VGND rail, in the core margin, at the layer's minimum spacing plus
# OG_CASE_DELTA database units (-5: one grid step too close, 0: exactly legal).
# (TritonRoute's checker looks at routed nets; a special-net shape is not checked.)
set block [ord::get_db_block]
set layer [[[ord::get_db] getTech] findLayer met1]
set delta $::env(OG_CASE_DELTA)
set rail {}
foreach b [[lindex [[$block findNet VGND] getSWires] 0] getWires] {
    if {[$b isVia] || [$b getTechLayer] ne $layer} continue
    if {$rail eq "" || [$b yMin] < [$rail yMin]} { set rail $b }
}
set s [expr {[$layer getSpacing] + $delta}]
set w [$layer getWidth]
set x0 [expr {[$rail xMin] + 2000}]
set y [expr {[$rail yMin] - $s - $w / 2}]
set enc [odb::dbWireEncoder]
$enc begin [odb::dbWire_create [odb::dbNet_create $block case_drc]]
$enc newPath $layer ROUTED
$enc addPoint $x0 $y
$enc addPoint [expr {$x0 + 2000}] $y
$enc end
puts "case: met1 wire of net case_drc [expr {$s / 1000.0}] um below the VGND rail (min spacing [expr {[$layer getSpacing] / 1000.0}] um)"
