# Gate: zero unreachable pins. DRT raises [ERROR DRT-0073] once per master and
# orientation as a Tcl error; a clean run prints #stdCellPinNoAp = 0. Checked in the
# block's routing run and again on the routed database; cases: og_sdfso_4 with a
# met1 window over pin D 0.505 um high (unreachable: must fail) and 0.510 um (twin).
source "$OG_ROOT/block/testlib.sh"
line=$(grep '^gate pin_access' "$B/flow.log")
echo "    [flow] $line"
[ "$(metric drt0073)" = 0 ] && [ "$(metric stdCellPinNoAp)" = 0 ] && [[ $line == "gate pin_access pass"* ]] \
    && ok "block routing: no DRT-0073, #stdCellPinNoAp = 0" || bad "block routing pin access: $line"
expect pass "pin access on the routed block" check block "$B/og_block.odb" pin_access
for w in 0p505:fail 0p510:pass; do
    lef=$C/pin_window_${w%%:*}.lef
    mini win_${w%%:*} OG_LEF="$lef" OG_UNTIL=place || bad "mini placement with $lef"
    if [ "${w##*:}" = fail ]; then
        expect_fail 'gate pin_access FAIL' "pin window ${w%%:*}" check pa_${w%%:*} "$OG_RUN/win_${w%%:*}/mini.odb" pin_access OG_LEF="$lef"
    else
        expect pass "pin window ${w%%:*}" check pa_${w%%:*} "$OG_RUN/win_${w%%:*}/mini.odb" pin_access OG_LEF="$lef"
    fi
done
grep -q 'DRT-0073' "$OG_RUN/pa_0p505.log" && ok "the failing case raised DRT-0073" || bad "no DRT-0073 on the failing case"
# the gate on a deleted, emptied or cut copy of the routed database must stop, naming it
cp "$B/og_block.odb" "$OG_RUN/routed_copy.odb"
input_cases routed_odb "$OG_RUN/routed_copy.odb" check broken_pin_access "$OG_RUN/routed_copy.odb" pin_access
finish
