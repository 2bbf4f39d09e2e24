# Body of tests/2_timing/10 and 11: the Liberty that `make stage2` regenerated from the R+C
# extraction against the committed lib/ogle__<corner>.lib, every figure within 1% or 0.5 ps.
set -eu
: "${OG_ROOT:?}" "${OG_BUILD:?}"
c=$1
ref=$OG_ROOT/lib/ogle__$c.lib
new=$OG_BUILD/lib/ogle__$c.lib
info=$OG_BUILD/char/$c/run.info
rcx=$OG_BUILD/cells/og_sdfso_4/og_sdfso_4.rcx.spice
[ -s "$new" ] && [ -s "$info" ] || { echo "FAIL: no $new (make stage2)"; exit 1; }
cat "$info"
grep -qx "netlists og_sdfso_4 $rcx" "$info" || { echo "FAIL: $new was not made from $rcx"; exit 1; }
[ -s "$ref" ] || { echo "FAIL: no committed $ref (commit it from the R+C extraction)"; exit 1; }
tclsh "$OG_ROOT/char/lib_compare.tcl" "$ref" "$new"
