"""GDS of a hand-made case (tests/cases/signoff/*.txt), one top cell "case", dbu 1 nm.

Case lines:  box LAYER x0 y0 x1 y1 [net=NAME]   (um; LAYER a kit name, "met2" or "met2.pin")
A net= box carries the net name as GDS property 1, as routed wires do in merge_gds.py.
Other lines ("expect ...", comments) are for the test that runs the case.
usage: $PYTHON_EXE case_gds.py CASE.txt OUT.gds
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common"))
import rules  # noqa: E402
import kitlayers  # noqa: E402

NET_PROP = 1


def main(case, out):
    kit = rules.kit()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    n = 0
    for lineno, line in enumerate(open(case), 1):
        w = line.split("#", 1)[0].split()
        if not w or w[0] != "box":
            continue
        if len(w) not in (6, 7):
            sys.exit("%s:%d: box LAYER x0 y0 x1 y1 [net=NAME]" % (case, lineno))
        name, _, purpose = w[1].partition(".")
        l, d = kitlayers.layer(kit, name, purpose or "drawing")
        box = db.DBox(*[float(v) for v in w[2:6]])
        s = top.shapes(ly.layer(l, d)).insert(box)
        if len(w) == 7:
            if not w[6].startswith("net="):
                sys.exit("%s:%d: unknown field %s" % (case, lineno, w[6]))
            s.set_property(NET_PROP, w[6][4:])
        n += 1
    if n == 0:
        sys.exit("%s: no boxes" % case)
    so = db.SaveLayoutOptions()
    so.gds2_write_timestamps = False
    ly.write(out, so)


if __name__ == "__main__":
    main(*sys.argv[1:3])
