# Power grid of the block: met1 follow-pin rails on every hd row boundary, met4 and
# met5 straps tied down to them.
# pdngen derives the follow-pin rails from all rows, and where the double-height
# (OGLE site) rows come first -- they do, rows are made in alphabetical order of
# site -- it draws VPWR on the VGND lines without any warning (OpenROAD 26Q2, test 33's small
# design with these rows kept in: pdngen prints only 'Inserting grid', and VGND pins of four
# og_sdfso_4 and five hd cells lie on VPWR rails). So the
# OGLE rows are taken out for pdngen and put back unchanged afterwards; the rail
# check (rails.tcl) proves the result. Returns the number of rows put back.
proc og::pdn {} {
    set block [ord::get_db_block]
    set saved {}
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] ne [og::r site]} continue
        lappend saved [list [$row getName] $site {*}[$row getOrigin] [$row getOrient] \
                           [$row getDirection] [$row getSiteCount] [$row getSpacing]]
        odb::dbRow_destroy $row
    }

    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    # straps: met4 every 30 met4 tracks, met5 every 5 double rows; a core smaller
    # than a strap pitch (the tests' small cases) gets the rails only
    set core [$block getCoreArea]
    set straps [expr {[$core dx] > 27600 && [$core dy] > 27200}]
    define_pdn_grid -name core -voltage_domains CORE {*}[expr {$straps ? {-pins met5} : {}}]
    # rails: the template's rail width on every row boundary (pitch = two rows)
    add_pdn_stripe -grid core -layer [og::r rail_layer] -width [og::r rail_width] \
        -pitch [og::r cell_height] -offset 0 -followpins
    if {$straps} {
        add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 27.6 -offset 13.8
        add_pdn_stripe -grid core -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
        add_pdn_connect -grid core -layers [list [og::r rail_layer] met4]
        add_pdn_connect -grid core -layers {met4 met5}
    }
    pdngen

    foreach r $saved {
        lassign $r name site x y orient dir n spacing
        odb::dbRow_create $block $name $site $x $y $orient $dir $n $spacing
    }
    return [llength $saved]
}
