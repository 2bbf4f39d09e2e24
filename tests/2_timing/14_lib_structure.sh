#!/usr/bin/env bash
# Structure of the Liberty against the kit's conventions (char/lib_check.tcl): units,
# thresholds, operating conditions, templates and every index equal to the kit's hd Liberty
# of the corner; pg_pins, power pins, ff, test_cell (SO test_scan_out, Q untagged), area
# from the cell width, leakage states. Both corners, regenerated and committed.
set -u
bad=0
for c in $(awk '$1=="corner"{print $2}' "$OG_ROOT/corners.rules"); do
    for f in "$OG_BUILD/lib/ogle__$c.lib" "$OG_ROOT/lib/ogle__$c.lib"; do
        if [ ! -s "$f" ]; then echo "FAIL: no $f"; bad=1; continue; fi
        tclsh "$OG_ROOT/char/lib_check.tcl" "$c" "$f" || bad=1
    done
done
exit $bad
