# Sourced by tests/1_physical/2[0-2]_qa_*.sh: the case bases in $OG_RUN.
#   standin    tests/cases/qa/standin.py (12 sites) with Magic's LEF, LVS netlist and library LEF
#   standin14  the stand-in 14 sites wide, GDS only
#   real       the built og_sdfso_4 views, build/lef/ogle.lef and the committed lef/ogle.lef;
#              a missing one is not replaced: its cases then fail
qa=$OG_ROOT/tests/cases/qa
cell=og_sdfso_4
mkdir -p "$OG_RUN/standin" "$OG_RUN/standin14" "$OG_RUN/real"
"$PYTHON_EXE" "$qa/standin.py" "$OG_RUN/standin/$cell.gds" 12
"$PYTHON_EXE" "$qa/standin.py" "$OG_RUN/standin14/$cell.gds" 14
( cd "$OG_RUN/standin" && QA_GDS=$cell.gds QA_OUT=. QA_CELL=$cell \
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc" "$qa/standin_views.tcl" \
    </dev/null >magic.log 2>&1 ) || { echo "Magic failed on the stand-in"; tail magic.log; exit 1; }
cp "$OG_RUN/standin/ogle.lef" "$OG_RUN/standin/lib.lef"
cp "$OG_RUN/standin/ogle.lef" "$OG_RUN/standin/lib_committed.lef"
v=$OG_BUILD/cells/$cell
for pair in "$v/$cell.gds:$cell.gds" "$v/$cell.lvs.spice:$cell.lvs.spice" "$v/$cell.lef:$cell.lef" \
            "$OG_BUILD/lef/ogle.lef:lib.lef" "$OG_ROOT/lef/ogle.lef:lib_committed.lef"; do
    if [ -f "${pair%%:*}" ]; then cp "${pair%%:*}" "$OG_RUN/real/${pair##*:}"
    else echo "missing built view ${pair%%:*}"; fi
done
