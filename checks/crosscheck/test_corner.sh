# Body of tests/2_timing/30 and 31: compare.py on one corner, plus a count of the arc's
# points: all of them (whole) or 3x3 (sub).  Usage: test_corner.sh CORNER whole|sub
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}"
source "$OG_ROOT/checks/crosscheck/test_inputs.sh"
xc_inputs "$1"
python3 - "$measured" "$lib" "$2" <<'PY'
import json, os, sys
sys.path.insert(0, os.environ["OG_ROOT"] + "/checks/crosscheck")
import entries as E, liberty as L
m = json.load(open(sys.argv[1]))
lib = L.read(sys.argv[2])
cell = E.cell_of(lib, m["cell"])
ix = E.table_index(lib, cell, {"pin": "Q", "related": "CLK", "timing_type": "rising_edge", "table": "cell_rise"})
want = 1
for v in ix.values():
    want *= min(len(v), 3) if sys.argv[3] == "sub" else len(v)
got = sum(1 for c in m["checks"] if c["name"].startswith("Q<-CLK cell_rise "))
print("Q<-CLK cell_rise: %d table entries simulated, %d wanted (%s)" % (got, want, sys.argv[3]))
sys.exit(0 if got == want and want >= 4 else 1)
PY
python3 "$OG_ROOT/checks/crosscheck/compare.py" "$measured" "$lib"
