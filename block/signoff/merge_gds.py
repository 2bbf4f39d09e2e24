"""Merged GDS of a routed block: routed DEF + cell GDS libraries, through klayout.db.

usage: $PYTHON_EXE merge_gds.py OUT.gds DEF --lef L1.lef [--lef ...] --gds LIB.gds [--gds ...]

Cells come from the GDS libraries only (LEF geometry is never used: macro_resolution_mode 2);
a cell the libraries lack stops the run. The LEF/DEF layer map is the kit's
libs.tech/klayout/tech/sky130A.map plus one line a routing layer that puts the names of the
block's pins as texts on that layer's pin datatype, where Magic reads them as ports.
Pin shapes of the top must also be on the drawing datatype, which the deck checks and Magic
connects: that is asserted here, not assumed. Routed wires carry their DEF net name as
GDS property 1, which ar_met2.py reads. Output is byte-stable (no timestamps).
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common"))
import rules  # noqa: E402

NET_PROP = 1


def derived_map(kit, path):
    """The kit's map with the DEF pin names added on each metal's pin datatype."""
    src = os.path.join(kit, "libs.tech/klayout/tech/sky130A.map")
    lines = open(src).read().splitlines()
    extra = []
    for w in (l.split() for l in lines):
        # "met2 LEFPIN,PIN 69 16": the pin datatype of a routing layer
        if len(w) == 4 and w[1] == "LEFPIN,PIN" and w[0] not in ("mcon", "via", "via2", "via3", "via4"):
            extra.append("NAME %s/PIN %s %s" % (w[0], w[2], w[3]))
    if not extra:
        sys.exit("merge_gds: no pin datatypes found in %s" % src)
    with open(path, "w") as f:
        f.write("\n".join(lines + [""] + extra) + "\n")
    return [(int(e.split()[2]), int(e.split()[3])) for e in extra]


def def_components(path):
    """Masters of the DEF's COMPONENTS section and its number of components. A DEF that is
    missing, empty, cut short (no END DESIGN) or whose section holds another number of
    components than it declares stops the run: the reader would merge what it could read."""
    if not os.path.isfile(path):
        sys.exit("merge_gds: DEF %s missing" % path)
    lines = open(path).read().splitlines()
    if not any(l.strip() for l in lines):
        sys.exit("merge_gds: DEF %s is empty" % path)
    if not any(l.split() == ["END", "DESIGN"] for l in lines):
        sys.exit("merge_gds: DEF %s has no END DESIGN (cut short?)" % path)
    out, inside, declared, n = set(), False, None, 0
    for line in lines:
        w = line.split()
        if w[:1] == ["COMPONENTS"]:
            inside = True
            declared = int(w[1]) if len(w) > 1 and w[1].isdigit() else None
        elif w[:2] == ["END", "COMPONENTS"]:
            break
        elif inside and w[:1] == ["-"] and len(w) > 2:
            out.add(w[2])
            n += 1
    if declared is None or declared != n:
        sys.exit("merge_gds: DEF %s declares %s components and lists %d" % (path, declared, n))
    return out, n


def lef_macros(paths):
    return {w[1] for p in paths for w in (l.split() for l in open(p)) if len(w) > 1 and w[0] == "MACRO"}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("def_file")
    ap.add_argument("--lef", action="append", default=[])
    ap.add_argument("--gds", action="append", default=[])
    a = ap.parse_args()
    kit = rules.kit()

    # the reader silently makes empty macros for masters no LEF has; cells would land misplaced
    masters, ncomp = def_components(a.def_file)
    for p in a.lef + a.gds:
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            sys.exit("merge_gds: %s is missing or empty" % p)
    nolef = masters - lef_macros(a.lef)
    if nolef:
        sys.exit("merge_gds: no LEF macro for %s" % " ".join(sorted(nolef)))

    libs = []
    for g in a.gds:
        lib = db.Layout()
        lib.read(g)
        libs.append(lib)

    mapfile = os.path.abspath(os.path.splitext(a.out)[0] + ".map")
    pin_layers = derived_map(kit, mapfile)

    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = mapfile
    cfg.lef_files = [os.path.abspath(l) for l in a.lef]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2
    cfg.macro_layouts = libs
    cfg.net_property_name = NET_PROP
    cfg.produce_cell_outlines = False
    cfg.produce_regions = False
    cfg.produce_placement_blockages = False
    cfg.produce_blockages = False
    cfg.produce_obstructions = False
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = db.Layout()
    try:
        ly.read(a.def_file, opt)
    except RuntimeError as e:
        sys.exit("merge_gds: DEF %s does not read: %s" % (a.def_file, e))

    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit("merge_gds: %d top cells" % len(tops))
    top = tops[0]

    # every placed cell must have come from a library, with geometry of its own or below
    missing = []
    for ci in top.each_child_cell():
        c = ly.cell(ci)
        if c.is_ghost_cell() or c.bbox().empty():
            missing.append(c.name)
    if missing:
        sys.exit("merge_gds: no GDS for %s" % " ".join(sorted(missing)))

    # pins of the top: every pin-datatype shape must lie on drawing too
    for (l, d) in pin_layers:
        pi = ly.find_layer(l, d)
        if pi is None:
            continue
        pins = db.Region(top.shapes(pi))
        di = ly.layer(l, 20)
        top.shapes(di).insert(pins - db.Region(top.begin_shapes_rec(di)))
        left = pins - db.Region(top.begin_shapes_rec(di))
        if not left.is_empty():
            sys.exit("merge_gds: pins on %d/%d not covered by %d/20" % (l, d, l))

    # the reader skips what it cannot place: every component must be an instance of the top
    ninst = sum(1 for i in top.each_inst() if ly.cell(i.cell_index).name.split("$")[0] in masters)
    if ninst != ncomp:
        sys.exit("merge_gds: %d cell instances in the top, the DEF has %d components" % (ninst, ncomp))

    so = db.SaveLayoutOptions()
    so.format = "GDS2"
    so.gds2_write_timestamps = False
    so.gds2_libname = top.name
    ly.write(a.out, so)
    n = sum(1 for _ in top.each_inst())
    print("merge_gds: %s top %s instances %d cells %d" % (a.out, top.name, n, ly.cells()))


if __name__ == "__main__":
    main()
