# Deliberate test bug for the off-grid moves (passing twins for the legal ones), applied to
# the loaded design in a copy of block/check.tcl (check_copy.sh): breaks the placement of one
# og_sdfso_4.
# Case for the placement check: moves one og_sdfso_4 by OG_CASE_DX sites and
# OG_CASE_DY hd rows (fractions allowed), plus a whole number of sites to the right
# where needed to land on free space. Instance and extra shift are the first (by
# name, then by shift) for which the nearest legal target (whole sites; an even
# number of rows) is free, so a near miss and its legal twin move the same way.
# OG_CASE_FLIP 1 also gives it the orientation of the target row (the twin).
set block [ord::get_db_block]
set sw [expr {round([og::r site_width] * 1000)}]
set rh [expr {round([og::r row_height] * 1000)}]
set dx $::env(OG_CASE_DX); set dy $::env(OG_CASE_DY)
set ldx [expr {int(ceil($dx)) * $sw}]
set ldy [expr {2 * int(ceil($dy / 2.0)) * $rh}]
proc free {inst x y} {
    set m [$inst getMaster]
    set x1 [expr {$x + [$m getWidth]}]; set y1 [expr {$y + [$m getHeight]}]
    set c [[ord::get_db_block] getCoreArea]
    if {$x < [$c xMin] || $y < [$c yMin] || $x1 > [$c xMax] || $y1 > [$c yMax]} { return 0 }
    foreach o [[ord::get_db_block] getInsts] {
        if {$o eq $inst} continue
        set b [$o getBBox]
        if {$x < [$b xMax] && [$b xMin] < $x1 && $y < [$b yMax] && [$b yMin] < $y1} { return 0 }
    }
    return 1
}
set names {}
foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq "og_sdfso_4"} { lappend names [$inst getName] } }
set pick ""
foreach n [lsort -dictionary $names] {
    set inst [$block findInst $n]
    lassign [$inst getLocation] x y
    set c [$block getCoreArea]
    for {set k 0} {$x + $ldx + $k * $sw < [$c xMax]} {incr k} {
        if {[free $inst [expr {$x + $ldx + $k * $sw}] [expr {$y + $ldy}]]} { set pick $inst; break }
    }
    if {$pick ne ""} break
}
if {$pick eq ""} { error "move_inst: no og_sdfso_4 has a free legal target" }
lassign [$pick getLocation] x y
set nx [expr {$x + round($dx * $sw) + $k * $sw}]; set ny [expr {$y + round($dy * $rh)}]
if {[info exists ::env(OG_CASE_FLIP)] && $::env(OG_CASE_FLIP)} {
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq [og::r site] && [lindex [$row getOrigin] 1] == $ny} { $pick setOrient [$row getOrient] }
    }
}
$pick setLocation $nx $ny
puts "case: [$pick getName] moved from $x $y to $nx $ny ([$pick getOrient])"
