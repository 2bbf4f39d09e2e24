# Spec test: the clock, I/O constraints, derates, limits and corner-RC pairs that the
# flow really loads, read back from the tools (block/spec.tcl: write_sdc of the tool
# and get_property; wire capacitance per corner matched with fresh extractions by
# each rules deck), equal the specification's block table (S, with the corner-RC pairs of K)
# as tests/spec_block.py reads it from the specification's copy in tests/fixtures/.
# Damaged cases must fail, each on its own row: period 10.5, late derate 1.06, max
# fanout 17, input delay on din only (not en, se, si), the corners' SPEF swapped; the
# expected table or the read-back deleted, emptied or garbled must fail, not compare nothing.
source "$OG_ROOT/block/testlib.sh"
E=$OG_RUN/spec_expected.txt
python3 "$OG_ROOT/tests/spec_block.py" "$OG_ROOT/tests/fixtures/SPEC.md" "$OG_ROOT/corners.rules" > "$E" \
    || bad "the specification's tables S and K do not read"
# the reader refuses a specification without its block table rather than expecting nothing
head -c 3000 "$OG_ROOT/tests/fixtures/SPEC.md" > "$OG_RUN/spec_cut.md"
if python3 "$OG_ROOT/tests/spec_block.py" "$OG_RUN/spec_cut.md" "$OG_ROOT/corners.rules" > /dev/null 2>&1; then
    bad "spec_block.py read a specification cut before table S"
else ok "spec_block.py refuses a specification cut before table S"; fi
cmp_spec() { tclsh "$OG_ROOT/block/spec_compare.tcl" "$@" 2>&1 | grep -v '^ok'; return "${PIPESTATUS[0]}"; }
readback() {  # OUT [VAR=value...]: sign-off loading, read back
    local out=$1; shift
    env OG_OUT="$B" OG_SPEC_OUT="$OG_RUN/$out" "$@" sta -no_init -exit "$OG_ROOT/block/spec.tcl" > "$OG_RUN/$out.log" 2>&1
}
refs=()
for deck in nom max min; do
    env OG_OUT="$B" OG_RC=$deck OG_SPEF="$OG_RUN/ref_$deck.spef" openroad -no_init -exit "$OG_ROOT/block/rcx.tcl" > "$OG_RUN/rcx_$deck.log" 2>&1
    readback ref_$deck.txt OG_SPEC_SPEF="$OG_RUN/ref_$deck.spef" || bad "reference $deck"
    echo "    reference $deck: $(cat "$OG_RUN/ref_$deck.txt")"
    refs+=("$deck=$OG_RUN/ref_$deck.txt")
done
expect pass "OpenROAD (flow) read-back" cmp_spec -no_rc "$E" "$B/og_block.spec_flow.txt"
readback signoff.txt || bad "sign-off read-back"
expect pass "OpenSTA (sign-off) read-back" cmp_spec "$E" "$OG_RUN/signoff.txt" "${refs[@]}"
grep '^wire_cap_pf\|^clock_period' "$OG_RUN/signoff.txt" | sed 's/^/    /'
# the table and the read-back deleted, emptied or garbled (input_spec_*.sh, on copies)
mkdir -p "$OG_RUN/copy"; cp "$E" "$OG_RUN/signoff.txt" "$OG_RUN/copy/"
input_cases spec_expected "$OG_RUN/copy/spec_expected.txt" cmp_spec "$OG_RUN/copy/spec_expected.txt" "$OG_RUN/signoff.txt" "${refs[@]}"
input_cases spec_readback "$OG_RUN/copy/signoff.txt" cmp_spec "$E" "$OG_RUN/copy/signoff.txt" "${refs[@]}"

# damaged constraints: the block's SDC with one change each; the comparison must
# fail, and on the row that was damaged
damaged() {  # READBACK ROW...
    local f=$1; shift
    cmp_spec "$E" "$f" "${refs[@]}" > "$f.cmp"; local rc=$?
    sed 's/^/    /' "$f.cmp"
    [ $rc -ne 0 ] || return 0
    for row in "$@"; do grep -q "^MISMATCH $row:" "$f.cmp" || { echo "    (no mismatch on $row)"; return 0; }; done
    [ "$(grep -c '^MISMATCH\|^MISSING' "$f.cmp")" -eq $# ] || { echo "    (other rows differ too)"; return 0; }
    return 1
}
damage() {  # NAME ROW SED
    sed "$3" "$OG_ROOT/block/og_block.sdc" > "$OG_RUN/$1.sdc"
    cmp -s "$OG_RUN/$1.sdc" "$OG_ROOT/block/og_block.sdc" && { bad "damage $1 changed nothing"; return; }
    readback $1.txt OG_SDC="$OG_RUN/$1.sdc" || bad "read-back $1"
    expect fail "spec with $1" damaged "$OG_RUN/$1.txt" "$2"
}
damage period_10p5 "clock_period clk" 's/-period 10.0 /-period 10.5 /'
damage derate_late_1p06 derate_late 's/-late 1.05/-late 1.06/'
damage max_fanout_17 max_fanout 's/set_max_fanout 16 /set_max_fanout 17 /'
damage input_delay_din_only input_delay 's/^\(set_input_delay .*\)\[all_inputs -no_clocks\]/\1[get_ports din*]/'
# corners' SPEF swapped: tt given the max extraction, ss the nom one
S=$OG_RUN/swapped; mkdir -p "$S"
ln -sf "$B/og_block.v" "$S/og_block.v"
ln -sf "$B/og_block.ss_100C_1v60.spef" "$S/og_block.tt_025C_1v80.spef"
ln -sf "$B/og_block.tt_025C_1v80.spef" "$S/og_block.ss_100C_1v60.spef"
env OG_OUT="$S" OG_SPEC_OUT="$OG_RUN/swapped.txt" sta -no_init -exit "$OG_ROOT/block/spec.tcl" > "$OG_RUN/swapped.log" 2>&1 || bad "read-back swapped"
expect fail "spec with the corners' SPEF swapped" damaged "$OG_RUN/swapped.txt" "rc tt_025C_1v80" "rc ss_100C_1v60"
finish
