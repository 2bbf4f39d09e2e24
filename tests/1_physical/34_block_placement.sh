# Gate: placement legal: check_placement, plus each instance in the orientation of
# its row (or that mirrored about Y), which check_placement does not look at. On the
# block, and on cases (small design at 20% so there is room to move a cell):
# og_sdfso_4 half a site right (fail) / one site (pass); one hd row up (fail);
# two rows up in the row's orientation (pass) / in its old orientation (fail); one
# og_sdfso_4 made of a master without a site (fail, not skipped) or with a site no row
# has (fail).
source "$OG_ROOT/block/testlib.sh"
expect pass "block placement" check block "$B/og_block.odb" placement
mini placed OG_UTIL=20 OG_UNTIL=place || bad "mini placement"
P=$OG_RUN/placed/mini.odb
expect pass "mini as placed" check as_is "$P" placement
m() { check_case "$1" "$P" "placement rails" "$C/move_inst.tcl" OG_CASE_DX="$2" OG_CASE_DY="$3" OG_CASE_FLIP="$4"; }
expect_fail 'gate placement FAIL' "half a site right" m dx05 0.5 0 0
expect pass "one site right" m dx1 1 0 0
expect_fail 'gate placement FAIL' "one hd row up" m dy1 0 1 0
expect pass "two hd rows up, row orientation" m dy2 0 2 1
expect_fail 'gate placement FAIL' "two hd rows up, wrong orientation" m dy2o 0 2 0
# every instance must sit on a site of a row: one whose master has none is a miss, not skipped
expect_fail "$(sed -n 's/^# expect: *//p' "$C/place_no_site.tcl")" "og_sdfso_4 of a master without a site" \
    check_case no_site "$P" placement "$C/place_no_site.tcl"
expect_fail "$(sed -n 's/^# expect: *//p' "$C/place_unknown_site.tcl")" "og_sdfso_4 of a master with a site no row has" \
    check_case unknown_site "$P" placement "$C/place_unknown_site.tcl"
finish
