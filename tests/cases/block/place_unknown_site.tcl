# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): one og_sdfso_4 of the copy is given a master whose SITE names a site
# no row of the block has (the macro's SITE statement garbled in its LEF): the placement
# gate must find no row for it.
# expect: no og_case_site row
source [file join [file dirname [info script]] replace_master.tcl]
set db [ord::get_db]
set og [$db findMaster og_sdfso_4]
set lib [odb::dbLib_create $db og_case_site [$db getTech]]
set site [odb::dbSite_create $lib og_case_site]
$site setWidth [[$og getSite] getWidth]; $site setHeight [[$og getSite] getHeight]; $site setClass CORE
set m [og_case_master $lib og_sdfso_4_case_site]
$m setSite $site
$m setFrozen
og_case_replace_master $m
