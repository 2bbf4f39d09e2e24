#!/usr/bin/env python3
"""Run the cross-check's test cases against one corner.

usage: cases.py MEASURED.json LIBERTY CASE_DIR WORK_DIR
Each case makes a copy of LIBERTY (mutate.py) and compares it (compare.py). A case that
'expect pass' must pass; one that 'expect fail "A" "B"' must fail, and on each named figure
(a quoted name prefix). Exit 1 when any case does not behave so.
"""
import glob
import json
import os
import shlex
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import compare          # noqa: E402
import mutate           # noqa: E402


def main():
    mpath, lib, cdir, work = sys.argv[1:5]
    os.makedirs(work, exist_ok=True)
    with open(mpath) as f:
        measured = json.load(f)
    wrong = 0
    files = sorted(glob.glob(os.path.join(cdir, "*.case")))
    if not files:
        sys.exit("no cases in %s" % cdir)
    for case in files:
        name = os.path.basename(case)[:-5]
        expect = None
        with open(case) as f:
            for line in f:
                w = shlex.split(line.split("#", 1)[0])
                if w and w[0] == "expect":
                    expect = w[1:]
        out = os.path.join(work, name + ".lib")
        sys.argv = ["mutate.py", case, mpath, lib, out]
        try:
            mutate.main()
            rows, bad = compare.compare(measured, out)
        except Exception as e:           # a case that cannot be built is a broken test
            print("WRONG %-36s cannot build: %s" % (name, e))
            wrong += 1
            continue
        fails = [r[6:].split("  ")[0] for r in rows if r.startswith("FAIL")]
        if expect == ["pass"]:
            ok = bad == 0
            why = "passes" if ok else "fails on %s" % fails[:3]
        else:
            want = expect[1:]
            missing = [w for w in want if not any(f.startswith(w) for f in fails)]
            ok = bad > 0 and not missing
            why = "fails on %d figure(s), e.g. %s" % (bad, fails[:2]) if ok else \
                "should fail on %s, fails on %s" % (missing or want, fails[:3])
        print("%s %-36s %s" % ("ok   " if ok else "WRONG", name, why))
        wrong += not ok
    print("%d cases, %d wrong" % (len(files), wrong))
    sys.exit(1 if wrong else 0)


if __name__ == "__main__":
    main()
