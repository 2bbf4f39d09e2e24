"""A defect for the DRC gate's block case: the longest routed wire (a path in the top cell) on
LAYER made DELTA um narrower by moving one long edge (the other stays on the grid);
everything else as it was.
usage: $PYTHON_EXE narrow_wire.py IN.gds OUT.gds LAYER DELTA   (LAYER a kit name: met2)"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common"))
import rules  # noqa: E402
import kitlayers  # noqa: E402

src, out, name, delta = sys.argv[1:5]
ly = db.Layout()
ly.read(src)
top = ly.top_cells()[0]
li = ly.find_layer(*kitlayers.layer(rules.kit(), name))
paths = [s for s in top.shapes(li).each() if s.is_path()]
if not paths:
    sys.exit("narrow_wire: no %s paths in %s" % (name, top.name))
s = max(paths, key=lambda s: (s.path.length(), str(s.path)))
b = s.path.polygon().bbox()
if not s.path.polygon().is_box():
    sys.exit("narrow_wire: longest %s path is not straight" % name)
d = int(round(float(delta) / ly.dbu))
old = min(b.width(), b.height())
if b.height() > b.width():
    nb = db.Box(b.left, b.bottom, b.right - d, b.top)
else:
    nb = db.Box(b.left, b.bottom, b.right, b.top - d)
net = s.property(1)
top.shapes(li).erase(s)
top.shapes(li).insert(nb).set_property(1, net)
so = db.SaveLayoutOptions()
so.gds2_write_timestamps = False
ly.write(out, so)
print("narrow_wire: %s net %s at %s: width %g -> %g um" % (
    name, net, nb, old * ly.dbu, min(nb.width(), nb.height()) * ly.dbu))
