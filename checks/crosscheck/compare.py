#!/usr/bin/env python3
"""Compare a Liberty with the cross-check's own simulation (measured.json).

usage: compare.py MEASURED.json LIBERTY [--quiet]
Prints one line a figure (PASS/FAIL, name, Liberty, measured, difference, allowed) and exits 1
when any figure is outside its tolerance or cannot be found at its index point, 2 when an
input is missing, empty or cut, or the simulation holds no checks.
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import entries as E     # noqa: E402
import liberty as L     # noqa: E402


def value(lib, cell, loc):
    if "sum" in loc:
        return sum(k * E.get(lib, cell, p) for k, p in loc["sum"])
    return E.get(lib, cell, loc)


def compare(measured, libpath):
    lib = L.read(libpath)
    cell = E.cell_of(lib, measured["cell"])
    rows, bad = [], 0
    for c in measured["checks"]:
        m = c["measured"]
        allowed = max(c["tol_rel"] * abs(m), c["tol_abs"])
        try:
            v = value(lib, cell, c["loc"])
            ok = abs(v - m) <= allowed
            rows.append("%s  %-58s lib %11.6g  sim %11.6g  diff %10.3g  allowed %9.3g"
                        % ("PASS" if ok else "FAIL", c["name"], v, m, v - m, allowed))
        except (KeyError, ValueError) as e:
            ok = False
            rows.append("FAIL  %-58s not found: %s" % (c["name"], e))
        bad += not ok
    return rows, bad


def main():
    # a missing, empty or cut input, or a simulation with no checks, is unusable (exit 2):
    # comparing nothing must never read as "0 outside tolerance"
    try:
        with open(sys.argv[1]) as f:
            measured = json.load(f)
        if not measured.get("checks"):
            raise ValueError("no checks in %s" % sys.argv[1])
        rows, bad = compare(measured, sys.argv[2])
    except (OSError, ValueError, KeyError) as e:
        print("compare.py: unusable input (%s, %s): %s" % (sys.argv[1], sys.argv[2], str(e).strip("\"'")))
        sys.exit(2)
    quiet = "--quiet" in sys.argv
    for r in rows:
        if not quiet or r.startswith("FAIL"):
            print(r)
    print("%s: %d figures, %d outside tolerance (netlist %s)"
          % (os.path.basename(sys.argv[2]), len(rows), bad, os.path.basename(measured["netlist"])))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
