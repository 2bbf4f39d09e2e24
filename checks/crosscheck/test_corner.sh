# Body of tests/2_timing/30 and 31: compare.py on one corner, plus a count of the whole arc.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}" "${OG_RUN:?}"
source "$OG_ROOT/checks/crosscheck/test_inputs.sh"
xc_inputs "$1"
# the whole CLK->Q cell_rise arc must have been simulated: as many figures as table entries
python3 - "$measured" "$lib" <<'PY'
import json, os, sys
sys.path.insert(0, os.environ["OG_ROOT"] + "/checks/crosscheck")
import entries as E, liberty as L
m = json.load(open(sys.argv[1]))
lib = L.read(sys.argv[2])
cell = E.cell_of(lib, m["cell"])
ix = E.table_index(lib, cell, {"pin": "Q", "related": "CLK", "timing_type": "rising_edge", "table": "cell_rise"})
want = 1
for v in ix.values():
    want *= len(v)
got = sum(1 for c in m["checks"] if c["name"].startswith("Q<-CLK cell_rise "))
print("Q<-CLK cell_rise: %d of %d table entries simulated" % (got, want))
sys.exit(0 if got == want and want >= 2 else 1)
PY
python3 "$OG_ROOT/checks/crosscheck/compare.py" "$measured" "$lib"
