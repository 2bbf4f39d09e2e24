# Shared by the test scripts: the kit's Magic, a case's expectation, a verdict line.
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc"
CELL=${CELL:-og_sdfso_4}
fails=0
# expect CASEFILE -> the text after "# expect:" on its first such line
expect() { sed -n 's/^# expect: *//p' "$1" | head -1; }
ok()  { echo "ok   $*"; }
bad() { echo "FAIL $*"; fails=$((fails + 1)); }
# damaged copy of the cell: damage CASE OUTDIR
damage() {
    OG_CELL=$CELL OG_SRC=$OG_ROOT/cells/$CELL OG_CASE=$1 OG_OUT=$2 \
        $MAGIC $OG_ROOT/magic/damage.tcl </dev/null >"$2.damage.log" 2>&1 && [ -s "$2/$CELL.mag" ]
}
finish() { [ "$fails" -eq 0 ]; }
