# Routed test block: its views exist at the fixed paths, 64 og_sdfso_4 in four scan
# chains of 16 (SO -> SI, Q into logic), every signal pin connected. The chain
# check must also fail on a case with a Q -> SI stitch (and pass its twin).
source "$OG_ROOT/block/testlib.sh"
echo "views: $(cat "$B/views.txt")"
for f in og_block.odb og_block.def og_block.v og_block.pwr.v og_block.tt_025C_1v80.spef \
         og_block.ss_100C_1v60.spef sta/tt_025C_1v80.rpt sta/ss_100C_1v60.rpt sta/summary.txt; do
    [ -s "$B/$f" ] && ok "$f written" || bad "$f missing"
done
n=$(metric og_sdfso_4); [ "$n" = 64 ] && ok "og_sdfso_4: $n" || bad "og_sdfso_4: $n, want 64"
n=$(metric unconnected_pins); [ "$n" = 0 ] && ok "unconnected signal pins: $n" || bad "unconnected signal pins: $n"
n=$(grep -c 'og_sdfso_4 ' "$B/og_block.v"); [ "$n" = 64 ] && ok "routed netlist has $n og_sdfso_4" || bad "routed netlist has $n og_sdfso_4"
echo "figures: $(tr '\n' ' ' < "$B/og_block.metrics")"

chains() { env "$@" openroad -no_init -exit -log "$OG_RUN/chains_$#_$RANDOM.log" "$OG_ROOT/block/chains.tcl" 2>&1 | grep -A4 '^gate\|^  > '; return "${PIPESTATUS[0]}"; }
out=$(chains OG_ODB="$B/og_block.odb"); rc=$?; echo "    $out"
if [ $rc -eq 0 ] && grep -q 'lengths=16,16,16,16 cells=64 on_chains=64' <<<"$out"; then ok "block: 4 chains of 16"; else bad "block chains"; fi
expect pass "chain check on mini.v" chains OG_NETLIST="$C/mini.v" OG_TOP=mini
expect fail "chain check on mini_badchain.v" chains OG_NETLIST="$C/mini_badchain.v" OG_TOP=mini_badchain
finish
