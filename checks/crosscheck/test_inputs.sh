# Sourced by the cross-check tests: xc_inputs CORNER sets $measured and $lib, and stops the
# test unless the measurement was made on the R+C extraction at the points of that Liberty.
# There is no other mode: a stand-in Liberty (standin.py) is compared by hand, never here.
xc_inputs() {
    measured=$OG_BUILD/crosscheck/$1/measured.json
    lib=$OG_ROOT/lib/ogle__$1.lib
    local net=$OG_BUILD/cells/og_sdfso_4/og_sdfso_4.rcx.spice
    [ -s "$measured" ] || { echo "FAIL: no $measured (make stage2)"; exit 1; }
    [ -s "$lib" ] || { echo "FAIL: no Liberty $lib"; exit 1; }
    python3 - "$measured" "$net" <<'PY' || exit 1
import json, sys
m = json.load(open(sys.argv[1]))
if m["netlist"] != sys.argv[2]:
    sys.exit("FAIL: measured on %s, not on the R+C extraction %s" % (m["netlist"], sys.argv[2]))
print("measured on %s: %d figures from %d runs in %s s" % (m["netlist"], len(m["checks"]), m["runs"], m["seconds"]))
PY
}
