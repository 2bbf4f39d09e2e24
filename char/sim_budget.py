"""Simulation budget of one cell at one corner: the characterisation's simulations and
transient time points (its run.info) and the cross-check's runs (its measured.json) against
the cell's 'budget' row of char/cells.rules. Counts, not seconds.

usage: python3 sim_budget.py CELL CORNER RUN_INFO MEASURED_JSON
Prints one line per figure; exit 0 within budget, 1 over it, 2 unusable input (a missing
file, a missing or garbled count, no budget row)."""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))


def die(msg):
    print("ERROR " + msg)
    sys.exit(2)


def budget(cell):
    for line in open(os.path.join(HERE, "cells.rules")):
        w = line.split("#", 1)[0].split()
        if len(w) >= 2 and w[0] == cell and w[1] == "budget":
            if len(w) != 5 or not all(x.isdigit() for x in w[2:]):
                die("char/cells.rules: budget row of %s is not SIMS STEPS RUNS" % cell)
            return [int(x) for x in w[2:]]
    die("char/cells.rules: no budget row for %s" % cell)


def run_info(path):
    if not os.path.isfile(path):
        die("no run.info %s" % path)
    got = {}
    for line in open(path):
        w = line.split()
        if len(w) == 2 and w[0] in ("simulations", "steps"):
            if not w[1].isdigit():
                die("%s: %s is '%s', not a count" % (path, w[0], w[1]))
            got[w[0]] = int(w[1])
    for k in ("simulations", "steps"):
        if k not in got:
            die("%s: no '%s' line" % (path, k))
    return got["simulations"], got["steps"]


def xc_runs(path):
    if not os.path.isfile(path):
        die("no cross-check measurement %s" % path)
    try:
        d = json.load(open(path))
    except ValueError as e:
        die("%s does not parse: %s" % (path, e))
    r = d.get("runs") if isinstance(d, dict) else None
    if not isinstance(r, int) or isinstance(r, bool) or r < 0:
        die("%s: no run count" % path)
    return r


def main():
    if len(sys.argv) != 5:
        die(__doc__.split("\n\n")[1])
    cell, corner, info, meas = sys.argv[1:]
    bs, bt, br = budget(cell)
    sims, steps = run_info(info)
    runs = xc_runs(meas)
    bad = 0
    for what, n, lim in (("characterisation simulations", sims, bs), ("characterisation time points", steps, bt),
                         ("cross-check runs", runs, br)):
        ok = n <= lim
        bad += not ok
        print("%s %s %s %s: %d (budget %d)" % ("PASS" if ok else "FAIL", cell, corner, what, n, lim))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
