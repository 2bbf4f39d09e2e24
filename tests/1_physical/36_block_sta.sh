# Gate: sign-off timing of the block with OpenSTA at both corners (hd + OGLE
# Liberty, SPEF from OpenRCX with the corner's rules): setup and hold slack >= 0,
# no slew/fanout/capacitance violations, all drivers annotated, no net with more
# loads than the fanout limit. Cases: the block timed at a clock period 50 ps
# shorter than its measured worst setup slack allows (must fail) and 50 ps longer
# (must pass); the fanout limit set one below the most loads on a net (must fail);
# no clock, so nothing is constrained and every slack is infinite (must fail); the
# summary deleted, emptied, cut or garbled (cases input_sta_summary_*.sh: must fail).
source "$OG_ROOT/block/testlib.sh"
cat "$B/sta/summary.txt" | sed 's/^/    /'
expect pass "block timing" tclsh "$OG_ROOT/block/sta_gate.tcl" "$B/sta/summary.txt"
gate() { tclsh "$OG_ROOT/block/sta_gate.tcl" "$@"; }
sta_with() {  # NAME SDC: the block timed with other constraints into $OG_RUN/NAME
    env OG_OUT="$B" OG_SDC="$2" OG_STA_OUT="$OG_RUN/$1" sta -no_init -exit "$OG_ROOT/block/sta.tcl" > "$OG_RUN/$1.log" 2>&1 \
        || bad "STA run $1 (see $1.log)"
}
wns=$(awk '!/^#/ && NF && $1 != "max_net_fanout" { if (w == "" || $2 < w) w = $2 } END { print w }' "$B/sta/summary.txt")
[[ $wns =~ ^-?[0-9]+\.[0-9]+$ ]] || bad "worst setup slack '$wns'"
for d in -0.05:fail 0.05:pass; do
    p=$(awk -v w="$wns" -v d="${d%%:*}" 'BEGIN { printf "%.3f", 10.0 - w + d }')
    sed "s/-period 10.0 /-period $p /" "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/p$p.sdc"
    sta_with p$p "$OG_RUN/p$p.sdc"
    if [ "${d##*:}" = fail ]; then
        expect_fail 'FAIL [^ ]+ setup -[0-9.]+ .*setup slack -' "period $p ns (worst setup slack $wns at 10 ns)" gate "$OG_RUN/p$p/summary.txt"
    else
        expect pass "period $p ns (worst setup slack $wns at 10 ns)" gate "$OG_RUN/p$p/summary.txt"
    fi
done
fo=$(awk '$1 == "max_net_fanout" { print $2 }' "$B/sta/summary.txt")
[ "$fo" -ge 2 ] 2>/dev/null || bad "most loads on a net: '$fo'"
sed "s/^set_max_fanout 16 /set_max_fanout $((fo - 1)) /" "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/fo.sdc"
sta_with fo "$OG_RUN/fo.sdc"
expect_fail '^FAIL most loads on a net' "fanout limit $((fo - 1)) with $fo loads on a net" gate "$OG_RUN/fo/summary.txt"
# no clock: OpenSTA times nothing and gives every slack as infinite
sed '/^create_clock /d' "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/noclock.sdc"
cmp -s "$OG_RUN/noclock.sdc" "$OG_ROOT/block/og_block.sdc" && bad "no create_clock to delete"
sta_with noclock "$OG_RUN/noclock.sdc"
expect_fail 'no constrained path' "no clock (infinite slack)" gate "$OG_RUN/noclock/summary.txt"
# the summary itself damaged, on a copy
mkdir -p "$OG_RUN/copy"; cp "$B/sta/summary.txt" "$OG_RUN/copy/summary.txt"
input_cases sta_summary "$OG_RUN/copy/summary.txt" gate "$OG_RUN/copy/summary.txt"
finish
