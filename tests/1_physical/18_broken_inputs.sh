#!/usr/bin/env bash
# Each cell gate of stage 1 on an input that is missing, empty, or cut in the middle (its
# first half): it must stop with a non-zero exit and a message naming what is wrong, never
# give a verdict on nothing. Gates: Magic DRC (magic/drc.tcl), the kit's KLayout deck
# (checks/klayout_drc.sh), LVS (checks/lvs.sh, layout and schematic side), the template
# check (GDS and netlist), the LEF check (committed, rebuilt and cell LEF) and the XOR against
# the kit (cell and kit GDS). The pin-order check has its own broken cases (16_pin_order).
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; v=$OG_BUILD/cells/$CELL; sch=$R/cells/$CELL/$CELL.spice
cd "$OG_RUN"
# broken copies of a file: <tag>.missing (absent), <tag>.empty, <tag>.cut (first half)
broken() {  # broken SRC TAG EXT
    [ -s "$1" ] || { bad "no input $1 to break"; return 1; }
    mkdir -p missing empty cut
    : > "empty/$2.$3"; head -c $(( $(wc -c < "$1") / 2 )) "$1" > "cut/$2.$3"
}
# expect_broken LABEL PATTERN CMD... : non-zero exit and PATTERN in the output
expect_broken() {
    local label=$1 pat=$2; shift 2
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -qE "$pat" <<<"$out"; then ok "$label: exit $rc, '$(grep -m1 -oE "$pat" <<<"$out" | head -1)'"
    else bad "$label: exit $rc, no /$pat/ in: $(tail -3 <<<"$out" | tr '\n' ';' | cut -c1-300)"; fi
}
kinds="missing empty cut"
# Magic DRC on a folder whose .mag is missing, empty or cut
broken "$R/cells/$CELL/$CELL.mag" "$CELL" mag
for k in $kinds; do
    expect_broken "magic drc, $k .mag" "No such file|format error|Expected" \
        env OG_CELL=$CELL OG_MAG="$OG_RUN/$k" OG_OUT="$OG_RUN/o_$k" $MAGIC "$R/magic/drc.tcl" </dev/null
done
broken "$v/$CELL.gds" gds gds; broken "$v/$CELL.lvs.spice" lvs spice; broken "$sch" sch spice
broken "$R/lef/ogle.lef" lef lef; broken "$v/$CELL.lef" cell_lef lef
for k in $kinds; do
    expect_broken "klayout deck, $k GDS" "missing or empty GDS|no report from the deck" \
        "$R/checks/klayout_drc.sh" "$k/gds.gds" "$CELL" "$OG_RUN/k_$k.lyrdb"
    expect_broken "lvs, $k layout netlist" "missing or empty netlist|netlist cut" \
        "$R/checks/lvs.sh" "$k/lvs.spice" "$sch" "$CELL" "$OG_RUN/l_$k.rep"
    expect_broken "lvs, $k schematic" "missing or empty netlist|netlist cut" \
        "$R/checks/lvs.sh" "$v/$CELL.lvs.spice" "$k/sch.spice" "$CELL" "$OG_RUN/s_$k.rep"
    expect_broken "template, $k GDS" "no GDS file|unreadable GDS" \
        "$PYTHON_EXE" "$R/checks/qa/template_check.py" --gds "$k/gds.gds" --netlist "$v/$CELL.lvs.spice" --cell $CELL
    expect_broken "template, $k netlist" "no netlist|has no .subckt|is cut" \
        "$PYTHON_EXE" "$R/checks/qa/template_check.py" --gds "$v/$CELL.gds" --netlist "$k/lvs.spice" --cell $CELL
    expect_broken "lef, $k committed LEF" "no LEF file|empty or cut" \
        "$PYTHON_EXE" "$R/checks/qa/lef_check.py" --lef "$k/lef.lef" --built "$R/lef/ogle.lef" --gds "$v/$CELL.gds" --cell $CELL --cell-lef "$v/$CELL.lef"
    expect_broken "lef, $k rebuilt LEF" "no LEF file|empty or cut" \
        "$PYTHON_EXE" "$R/checks/qa/lef_check.py" --lef "$R/lef/ogle.lef" --built "$k/lef.lef" --gds "$v/$CELL.gds" --cell $CELL --cell-lef "$v/$CELL.lef"
    expect_broken "lef, $k cell LEF" "no LEF file|empty or cut" \
        "$PYTHON_EXE" "$R/checks/qa/lef_check.py" --lef "$R/lef/ogle.lef" --built "$R/lef/ogle.lef" --gds "$v/$CELL.gds" --cell $CELL --cell-lef "$k/cell_lef.lef"
    expect_broken "xor, $k cell GDS" "no GDS file|unreadable GDS" \
        "$PYTHON_EXE" "$R/checks/qa/xor_kit.py" --gds "$k/gds.gds" --cell $CELL
    expect_broken "xor, $k kit GDS" "no kit GDS|unreadable kit GDS" \
        "$PYTHON_EXE" "$R/checks/qa/xor_kit.py" --gds "$v/$CELL.gds" --cell $CELL --kit-gds "$k/gds.gds"
done
finish
