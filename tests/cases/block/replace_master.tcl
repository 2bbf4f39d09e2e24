# Part of deliberate test bugs (the place_* cases, applied to the loaded design in a copy of
# block/check.tcl by check_copy.sh): breaks one og_sdfso_4's master.
# Not a case itself: og_case_replace_master M makes the first
# og_sdfso_4 of the block again from master M, in the same place and orientation, and
# returns its name. M is og_sdfso_4 as it is (size, pin names) in a library of the case's own.
proc og_case_master {lib name} {
    set og [[ord::get_db] findMaster og_sdfso_4]
    set m [odb::dbMaster_create $lib $name]
    $m setWidth [$og getWidth]; $m setHeight [$og getHeight]; $m setType CORE
    foreach mt [$og getMTerms] { odb::dbMTerm_create $m [$mt getName] [$mt getIoType] [$mt getSigType] }
    return $m
}
proc og_case_replace_master {m} {
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne "og_sdfso_4"} continue
        set name [$inst getName]
        lassign [$inst getLocation] x y
        set o [$inst getOrient]
        odb::dbInst_destroy $inst
        set new [odb::dbInst_create $block $m $name]
        $new setOrient $o; $new setLocation $x $y; $new setPlacementStatus PLACED
        puts "damage: $name now of [$m getName] at $x $y $o"
        return $name
    }
    error "no og_sdfso_4 in the block"
}
