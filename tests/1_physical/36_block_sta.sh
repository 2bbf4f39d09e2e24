# Gate: sign-off timing of the block with OpenSTA at both corners (hd + OGLE
# Liberty, SPEF from OpenRCX with the corner's rules): setup and hold slack >= 0,
# no slew/fanout/capacitance violations, all drivers annotated, no net with more
# loads than the fanout limit. Cases: the block timed at a clock period 50 ps
# shorter than its measured worst setup slack allows (must fail) and 50 ps longer
# (must pass); the fanout limit set one below the most loads on a net (must fail).
source "$OG_ROOT/block/testlib.sh"
cat "$B/sta/summary.txt" | sed 's/^/    /'
expect pass "block timing" tclsh "$OG_ROOT/block/sta_gate.tcl" "$B/sta/summary.txt"
wns=$(awk '!/^#/ && NF { if (w == "" || $2 < w) w = $2 } END { print w }' "$B/sta/summary.txt")
for d in -0.05:fail 0.05:pass; do
    p=$(awk -v w="$wns" -v d="${d%%:*}" 'BEGIN { printf "%.3f", 10.0 - w + d }')
    sed "s/-period 10.0 /-period $p /" "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/p$p.sdc"
    env OG_OUT="$B" OG_SDC="$OG_RUN/p$p.sdc" OG_STA_OUT="$OG_RUN/p$p" sta -no_init -exit "$OG_ROOT/block/sta.tcl" > "$OG_RUN/p$p.log" 2>&1
    expect "${d##*:}" "period $p ns (worst setup slack $wns at 10 ns)" tclsh "$OG_ROOT/block/sta_gate.tcl" "$OG_RUN/p$p/summary.txt"
done
fo=$(awk '$1 == "max_net_fanout" { print $2 }' "$B/sta/summary.txt")
[ "$fo" -ge 2 ] 2>/dev/null || bad "most loads on a net: '$fo'"
sed "s/^set_max_fanout 16 /set_max_fanout $((fo - 1)) /" "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/fo.sdc"
env OG_OUT="$B" OG_SDC="$OG_RUN/fo.sdc" OG_STA_OUT="$OG_RUN/fo" sta -no_init -exit "$OG_ROOT/block/sta.tcl" > "$OG_RUN/fo.log" 2>&1
expect fail "fanout limit $((fo - 1)) with $fo loads on a net" tclsh "$OG_ROOT/block/sta_gate.tcl" "$OG_RUN/fo/summary.txt"
finish
