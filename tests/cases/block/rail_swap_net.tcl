# Deliberate test bug, applied to the loaded design in a copy of block/check.tcl
# (check_copy.sh): breaks one instance's power (VPWR tied to VGND); the rails gate must fail.
# Damage for the rail check: the VPWR pin of one instance tied to VGND (a rail net
# swapped at that instance). OG_CASE_MASTER picks the master (glob, default any hd
# logic cell); the first such instance by name is damaged.
set block [ord::get_db_block]
set pattern [expr {[info exists ::env(OG_CASE_MASTER)] ? $::env(OG_CASE_MASTER) : "sky130_fd_sc_hd__*"}]
set names {}
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {[string match $pattern $m] && ![string match *__fill_* $m] && ![string match *__tap* $m]} {
        lappend names [$inst getName]
    }
}
set inst [$block findInst [lindex [lsort $names] 0]]
set it [$inst findITerm VPWR]
$it disconnect
$it connect [$block findNet VGND]
puts "damage: [$inst getName] ([[$inst getMaster] getName]) VPWR now on VGND"
