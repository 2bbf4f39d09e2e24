# Gate: sign-off timing of the block with OpenSTA at both corners (hd + OGLE
# Liberty, SPEF from OpenRCX with the corner's rules): setup and hold slack >= 0,
# no slew/fanout/capacitance violations, all drivers annotated. Cases: the block
# timed at a clock period 50 ps shorter than its measured slow-corner slack allows
# (must fail) and 50 ps longer than that (must pass).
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
finish
