# Deliberate test bug: one og_sdfso_4 of the copy is given a master that has no site (the
# macro's SITE statement deleted from its LEF): the placement gate must not skip it.
# expect: gate placement FAIL .*no_site=1
# The master is og_sdfso_4 as it is (size, pin names) in a library of its own without the
# site; the instance is made again from it in the same place and orientation.
set block [ord::get_db_block]
set db [ord::get_db]
set og [$db findMaster og_sdfso_4]
set lib [odb::dbLib_create $db og_case_nosite [$db getTech]]
set m [odb::dbMaster_create $lib og_sdfso_4_nosite]
$m setWidth [$og getWidth]; $m setHeight [$og getHeight]; $m setType CORE
foreach mt [$og getMTerms] { odb::dbMTerm_create $m [$mt getName] [$mt getIoType] [$mt getSigType] }
$m setFrozen
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "og_sdfso_4"} continue
    set name [$inst getName]
    lassign [$inst getLocation] x y
    set o [$inst getOrient]
    odb::dbInst_destroy $inst
    set new [odb::dbInst_create $block $m $name]
    $new setOrient $o; $new setLocation $x $y; $new setPlacementStatus PLACED
    puts "damage: $name now of [$m getName] at $x $y $o, site [$m getSite]"
    break
}
