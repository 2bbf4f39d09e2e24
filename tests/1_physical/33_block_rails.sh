# Gate: rails. Every instance's VPWR and VGND pin shapes lie on met1 special wires of
# the same net (block/rails.tcl). On the block, and on cases that must fail: pdngen
# run with the double-height rows in (pdngen then puts VPWR rails on VGND pins, as block/pdn.tcl
# says), VPWR of one hd cell
# and of one og_sdfso_4 tied to VGND, one VPWR rail 5 nm narrower than the pins;
# twins: the normal flow, the same rail rebuilt at full width.
source "$OG_ROOT/block/testlib.sh"
out=$(check block "$B/og_block.odb" rails); rc=$?; echo "$out"
inst=$(metric instances)
# without a count of instances there is nothing to compare the pins with
if ! [[ $inst =~ ^[1-9][0-9]*$ ]]; then bad "block: instance count '$inst' in og_block.metrics"
elif [ $rc -eq 0 ] && grep -q "pins=$((2 * inst)) " <<<"$out"; then ok "block: VPWR and VGND of all $inst instances on their rails"
else bad "block rails (want pins=$((2 * inst)))"; fi
mini placed OG_UNTIL=place || bad "mini placement"
mini hazard OG_UNTIL=place OG_PDN_KEEP_ROWS=1 || bad "mini placement (hazard)"
P=$OG_RUN/placed/mini.odb
expect pass "mini as placed" check as_is "$P" rails
expect_fail 'gate rails FAIL' "pdngen with the double rows in" check hazard "$OG_RUN/hazard/mini.odb" rails
expect_fail 'gate rails FAIL' "VPWR of an hd cell on VGND" check swap_hd "$P" rails OG_DAMAGE="$C/rail_swap_net.tcl"
expect_fail 'gate rails FAIL' "VPWR of an og_sdfso_4 on VGND" check swap_og "$P" rails OG_DAMAGE="$C/rail_swap_net.tcl" OG_CASE_MASTER=og_sdfso_4
expect_fail 'gate rails FAIL' "VPWR rail 5 nm narrow" check trim5 "$P" rails OG_DAMAGE="$C/rail_trim.tcl" OG_CASE_TRIM=5
expect pass "VPWR rail rebuilt at full width" check trim0 "$P" rails OG_DAMAGE="$C/rail_trim.tcl" OG_CASE_TRIM=0
# the gate on a deleted, emptied or cut copy of the routed database must stop, naming it
cp "$B/og_block.odb" "$OG_RUN/routed_copy.odb"
input_cases routed_odb "$OG_RUN/routed_copy.odb" check broken_rails "$OG_RUN/routed_copy.odb" rails
finish
