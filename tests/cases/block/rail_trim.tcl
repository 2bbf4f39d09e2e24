# Deliberate test bug at OG_CASE_TRIM=5 (its passing twin at 0), applied to the loaded design
# in a copy of block/check.tcl (check_copy.sh): breaks one VPWR rail (5 nm too narrow).
# Case for the rail check: the first VPWR follow-pin rail on the rail layer is
# rebuilt with its top edge lowered by OG_CASE_TRIM database units (0 = rebuilt
# unchanged: the twin). The cells' VPWR pins are exactly as wide as the rail, so
# one manufacturing-grid step (5 units) leaves every pin on that rail sticking out.
set block [ord::get_db_block]
set layer [[[ord::get_db] getTech] findLayer [og::r rail_layer]]
set trim $::env(OG_CASE_TRIM)
set net [$block findNet VPWR]
set sw [lindex [$net getSWires] 0]
set best {}
foreach b [$sw getWires] {
    if {[$b isVia] || [$b getTechLayer] ne $layer} continue
    if {$best eq "" || [$b yMin] < [$best yMin]} { set best $b }
}
lassign [list [$best xMin] [$best yMin] [$best xMax] [$best yMax] [$best getWireShapeType]] x0 y0 x1 y1 shape
odb::dbSBox_destroy $best
odb::dbSBox_create $sw $layer $x0 $y0 $x1 [expr {$y1 - $trim}] $shape
puts "case: VPWR rail $x0 $y0 $x1 $y1 rebuilt with top at [expr {$y1 - $trim}]"
