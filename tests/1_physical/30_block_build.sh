# Routed test block: its views exist at the fixed paths, 64 og_sdfso_4 in four scan
# chains of 16 (SO -> SI, Q into logic), every signal pin connected. The chain
# check must also fail on a case with a Q -> SI stitch (and pass its twin), and the
# build must stop on a committed OGLE view that is missing, empty or garbled.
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
expect_fail 'gate chains FAIL' "chain check on mini_badchain.v" chains OG_NETLIST="$C/mini_badchain.v" OG_TOP=mini_badchain

# The committed OGLE views are the only ones the block is built from by default: each one
# deleted, emptied or garbled (cases input_ogle_*.sh, on copies in a copy of the root
# folders they live in) must stop the build before synthesis, naming the view.
R=$OG_RUN/root; mkdir -p "$R/lef" "$R/lib"
cp "$OG_ROOT/lef/ogle.lef" "$R/lef/"; cp "$OG_ROOT"/lib/ogle__*.lib "$R/lib/"
cp "$OG_ROOT/template.rules" "$OG_ROOT/corners.rules" "$R/"
views() { make -C "$OG_ROOT" --no-print-directory ROOT="$R" BUILD="$OG_RUN/mk" "$OG_RUN/mk/block/views.txt" 2>&1 | tail -3; return "${PIPESTATUS[0]}"; }
expect pass "views check of the committed views (copies)" views
grep -q "^lef $R/lef/ogle.lef libdir $R/lib$" "$OG_RUN/mk/block/views.txt" && ok "default views are the committed ones" \
    || bad "default views: $(cat "$OG_RUN/mk/block/views.txt")"
input_cases ogle_lef "$R/lef/ogle.lef" views
input_cases ogle_lib "$R/lib/ogle__$(awk '$1 == "corner" { print $2; exit }' "$OG_ROOT/corners.rules").lib" views
finish
