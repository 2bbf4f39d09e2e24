# Deliberate test bug: one og_sdfso_4 of the copy is given a master whose SITE names a site
# no row of the block has (the macro's SITE statement garbled in its LEF): the placement
# gate must find no row for it.
# expect: no og_case_site row
# The master is og_sdfso_4 as it is (size, pin names) in a library of its own with that site;
# the instance is made again from it in the same place and orientation.
set block [ord::get_db_block]
set db [ord::get_db]
set og [$db findMaster og_sdfso_4]
set lib [odb::dbLib_create $db og_case_site [$db getTech]]
set site [odb::dbSite_create $lib og_case_site]
$site setWidth [[$og getSite] getWidth]; $site setHeight [[$og getSite] getHeight]; $site setClass CORE
set m [odb::dbMaster_create $lib og_sdfso_4_case_site]
$m setWidth [$og getWidth]; $m setHeight [$og getHeight]; $m setType CORE; $m setSite $site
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
    puts "damage: $name now of [$m getName] at $x $y $o, site [$site getName]"
    break
}
