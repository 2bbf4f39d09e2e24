# Gate: zero detailed-routing violations: the markers of the block's final routing
# report and of TritonRoute's checker run again on the routed database. Cases on the
# routed small design: a met1 wire one grid step (5 nm) closer than the minimum
# spacing to the VGND rail must fail; at the minimum spacing it must pass.
source "$OG_ROOT/block/testlib.sh"
n=$(metric drt_violations); m=$(grep -c 'violation type:' "$B/og_block.drc.rpt" 2>/dev/null)
[ "$n" = 0 ] && [ "${m:-0}" = 0 ] && [ -e "$B/og_block.drc.rpt" ] && ok "block routing: $n violations in og_block.drc.rpt" \
    || bad "block routing: $n violations (report count ${m:-none})"
expect pass "TritonRoute check of the routed block" check block "$B/og_block.odb" drc
mini routed || bad "mini flow"
[ "$(metric drt_violations "$OG_RUN/routed/mini.metrics")" = 0 ] && ok "mini routed clean" || bad "mini routing violations"
expect pass "mini routed as is" check as_is "$OG_RUN/routed/mini.odb" drc
expect fail "met1 wire at min spacing - 5 nm" check close "$OG_RUN/routed/mini.odb" drc OG_DAMAGE="$C/drc_spacing.tcl" OG_CASE_DELTA=-5
expect pass "met1 wire at min spacing" check at_min "$OG_RUN/routed/mini.odb" drc OG_DAMAGE="$C/drc_spacing.tcl" OG_CASE_DELTA=0
finish
