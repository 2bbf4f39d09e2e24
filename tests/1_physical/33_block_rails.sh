# Gate: rails. Every instance's VPWR and VGND pin shapes lie on met1 special wires of
# the same net (block/rails.tcl). On the block, and on cases that must fail: pdngen
# run with the double-height rows in (pdngen then puts VPWR rails on VGND pins, as
# block/pdn.tcl says; the flow of a copy of the project with pdn.tcl patched by
# tests/cases/block/pdn_keep_rows.sh), VPWR of one hd cell and of one og_sdfso_4 tied to
# VGND, one VPWR rail 5 nm narrower than the pins (damage scripts run by a copy of
# check.tcl, check_copy.sh); twins: the normal flow, the same rail rebuilt at full width.
source "$OG_ROOT/block/testlib.sh"
out=$(check block "$B/og_block.odb" rails); rc=$?; echo "$out"
inst=$(metric instances)
# without a count of instances there is nothing to compare the pins with
if ! [[ $inst =~ ^[1-9][0-9]*$ ]]; then bad "block: instance count '$inst' in og_block.metrics"
elif [ $rc -eq 0 ] && grep -q "pins=$((2 * inst)) " <<<"$out"; then ok "block: VPWR and VGND of all $inst instances on their rails"
else bad "block rails (want pins=$((2 * inst)))"; fi
mini placed OG_UNTIL=place || bad "mini placement"
# the hazard: the flow of a copy of the project whose pdn.tcl keeps the double rows in
tree_copy "$OG_RUN/hazard_tree"
bash "$C/pdn_keep_rows.sh" "$OG_RUN/hazard_tree" || bad "hazard: pdn_keep_rows.sh did not apply"
mini_in "$OG_RUN/hazard_tree" hazard OG_UNTIL=place || bad "mini placement (hazard)"
# the copy's og::pdn took no row out (and put none back); the project's put them back
r=$(metric double_rows_restored "$OG_RUN/hazard/mini.metrics"); n=$(metric double_rows_restored "$OG_RUN/placed/mini.metrics")
[ "$r" = 0 ] && [[ $n =~ ^[1-9][0-9]*$ ]] && ok "double rows restored: $n by the flow, $r by the damaged copy" \
    || bad "double rows restored: '$n' by the flow, '$r' by the damaged copy (want > 0 and 0)"
P=$OG_RUN/placed/mini.odb
expect pass "mini as placed" check as_is "$P" rails
expect_fail 'gate rails FAIL' "pdngen with the double rows in" check hazard "$OG_RUN/hazard/mini.odb" rails
expect_fail 'gate rails FAIL' "VPWR of an hd cell on VGND" check_case swap_hd "$P" rails "$C/rail_swap_net.tcl"
expect_fail 'gate rails FAIL' "VPWR of an og_sdfso_4 on VGND" check_case swap_og "$P" rails "$C/rail_swap_net.tcl" OG_CASE_MASTER=og_sdfso_4
expect_fail 'gate rails FAIL' "VPWR rail 5 nm narrow" check_case trim5 "$P" rails "$C/rail_trim.tcl" OG_CASE_TRIM=5
expect pass "VPWR rail rebuilt at full width" check_case trim0 "$P" rails "$C/rail_trim.tcl" OG_CASE_TRIM=0
# the gate on a deleted, emptied or cut copy of the routed database must stop, naming it
cp "$B/og_block.odb" "$OG_RUN/routed_copy.odb"
input_cases routed_odb "$OG_RUN/routed_copy.odb" check broken_rails "$OG_RUN/routed_copy.odb" rails
finish
