# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): one og_sdfso_4 of the copy is given a master that has no site (the
# macro's SITE statement deleted from its LEF): the placement gate must not skip it.
# expect: gate placement FAIL .*no_site=1
source [file join [file dirname [info script]] replace_master.tcl]
set db [ord::get_db]
set m [og_case_master [odb::dbLib_create $db og_case_nosite [$db getTech]] og_sdfso_4_nosite]
$m setFrozen
og_case_replace_master $m
