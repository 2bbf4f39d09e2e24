"""Where a DRC case edits a cell: a place on the drawn layout, found by geometry, so that a case
works on any layout of the cell rather than on one draft's coordinates (magic/damage.tcl runs
it through og::find on a GDS of the copy it damages, og::edit applies the answer).

Usage: $PYTHON_EXE damage_find.py GDS CELL OP ARGS...
Prints "paint|erase x0 y0 x1 y1" (um; an empty box when there is nothing to change), or
stops with a message when the layout offers no place.
  space LAYER RULE DELTA   grow one shape toward a facing neighbour until their gap is
                           RULE + DELTA. The pair (two shapes facing each other across a gap
                           from RULE up to twice RULE, nothing between them) is chosen from
                           RULE alone, so a case at the rule and its twin past it edit the
                           same pair; a pair not yet at the rule comes first, so that the
                           twin at the rule is a real edit where the layout allows one.
  width LAYER RULE DELTA LENGTH
                           narrow a straight stretch of one shape (width from RULE to twice
                           RULE, at least three RULE long, no contact cut within RULE) from
                           one side to RULE + DELTA; on a layout with no such stretch, a new
                           bar RULE + DELTA wide and LENGTH long where nothing of LAYER comes
                           within RULE of it.
  rail LAYER I LENGTH W RULE DELTA
                           a new bar LENGTH x W whose edge lies RULE + DELTA off the inner side
                           of rail I of template.rules 'rails' (rail 0: above it), at the
                           leftmost place where nothing else of LAYER, and no contact cut,
                           comes within RULE of it.
Every candidate is tried on the layout: at DELTA 0 the edit must add no space or width
violation of LAYER (KLayout's Euclidean checks at RULE), one grid step past the rule it must
add one; the first candidate that does both is kept. Edits keep RULE clear of the cell's
frame, so a neighbour in an abutment array never sees them.
"""
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "checks", "qa"))
sys.path.insert(0, os.path.join(HERE, "..", "common"))
import qalib  # noqa: E402
import rules  # noqa: E402

STEP = 5              # the manufacturing grid, nm (dbu 1 nm)
CUTS = ("licon1.drawing", "mcon.drawing")


def violations(r, rule):
    return r.space_check(rule).count() + r.width_check(rule).count()


def tried(r, rule, add, box_ok, box_past):
    """The edit at the rule adds no violation and the edit one step past adds one."""
    before = violations(r, rule)
    op = (lambda b: r + db.Region(b)) if add else (lambda b: r - db.Region(b))
    at = op(box_ok) if not box_ok.empty() and box_ok.area() > 0 else r
    return violations(at, rule) == before and violations(op(box_past), rule) > before


def strip(e1, e2, t):
    """Box of thickness t on e1's side of the gap between two parallel facing edges, over
    the part where they face each other."""
    if e1.dx() == 0:                                   # vertical edges: the gap runs in x
        y0 = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
        y1 = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
        x = e1.x1
        return db.Box(x, y0, x + t, y1) if e2.x1 > x else db.Box(x - t, y0, x, y1)
    x0 = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
    x1 = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
    y = e1.y1
    return db.Box(x0, y, x1, y + t) if e2.y1 > y else db.Box(x0, y - t, x1, y)


def run_of(e1, e2):
    s = strip(e1, e2, 1)
    return s.height() if e1.dx() == 0 else s.width()


def pairs(edge_pairs, rule, hi, min_run):
    """Axis-parallel facing edge pairs, RULE <= distance < hi, run >= min_run, each way round,
    in a fixed order: off the rule first, then nearest the rule, longest, lowest, leftmost."""
    out = []
    for ep in edge_pairs.each():
        a, b = ep.first, ep.second
        if not ((a.dx() == 0 and b.dx() == 0) or (a.dy() == 0 and b.dy() == 0)):
            continue
        g = abs(a.x1 - b.x1) if a.dx() == 0 else abs(a.y1 - b.y1)
        if rule <= g < hi and run_of(a, b) >= min_run:
            for e1, e2 in ((a, b), (b, a)):
                s = strip(e1, e2, g)
                out.append(((g == rule, g, -run_of(a, b), s.bottom, s.left, e1.x1, e1.y1), e1, e2, g))
    out.sort(key=lambda c: c[0])
    return [c[1:] for c in out]


def space(r, F, rule, delta):
    for e1, e2, g in pairs(r.isolated_check(2 * rule, False, db.Metrics.Projection), rule, 2 * rule, rule):
        gap = strip(e1, e2, g)
        if not (r & db.Region(gap.enlarged(-1, -1))).is_empty():
            continue
        ok, past = strip(e1, e2, g - rule), strip(e1, e2, g - rule + STEP)
        if past.enlarged(rule, rule).inside(F) and tried(r, rule, True, ok, past):
            return "paint", strip(e1, e2, g - rule - delta), "gap %.3f um between shapes facing over %.3f um" % (
                g / 1000.0, run_of(e1, e2) / 1000.0)
    return None


def narrow(r, F, cuts, rule, delta):
    for e1, e2, w in pairs(r.width_check(2 * rule, False, db.Metrics.Projection), rule, 2 * rule, 3 * rule):
        ok, past = strip(e1, e2, w - rule), strip(e1, e2, w - rule + STEP)
        if not past.enlarged(rule, rule).inside(F) or not (cuts & db.Region(past.enlarged(rule, rule))).is_empty():
            continue
        if tried(r, rule, False, ok, past):
            return "erase", strip(e1, e2, w - rule - delta), "stretch %.3f um wide, %.3f um long" % (
                w / 1000.0, run_of(e1, e2) / 1000.0)
    return None


def free_bar(r, F, cuts, rule, delta, length):
    """A new vertical bar RULE wide and LENGTH long with RULE of room on every side."""
    keep_out = (r + cuts).sized(rule) + (db.Region(F) - db.Region(F.enlarged(-rule, -rule)))
    room = db.Region(F) - keep_out
    # lower-left corners of a RULE x LENGTH box inside 'room': erode by the box
    corners = room.sized(-(rule // 2), -(length // 2), 2).moved(-(rule // 2), -(length // 2))
    snap = lambda v: -(-v // STEP) * STEP
    pts = sorted(set((snap(p.y), snap(p.x)) for poly in corners.each() for p in poly.each_point_hull()))
    for y, x in pts:
        ok, past = db.Box(x, y, x + rule, y + length), db.Box(x, y, x + rule - STEP, y + length)
        if db.Region(ok).inside(room).count() == 1 and tried(r, rule, True, ok, past):
            return "paint", db.Box(x, y, x + rule + delta, y + length), "new bar %.3f um wide" % (
                (rule + delta) / 1000.0)
    return None


def rail_bar(r, F, cuts, i, length, w, rule, delta):
    yc, half = qalib.um(rules.r("rails")[2 * i + 1]), qalib.um(rules.r("rail_width")) // 2
    above = yc < F.top
    rail = r.interacting(r & db.Region(db.Box(F.left, yc - half, F.right, yc + half)))
    others = r - rail
    edge = yc + half if above else yc - half

    def bar(x, d):
        off = rule + d
        return db.Box(x, edge + off, x + length, edge + off + w) if above else \
            db.Box(x, edge - off - w, x + length, edge - off)
    x = F.left + rule
    while x + length + rule <= F.right:
        ok, past = bar(x, 0), bar(x, -STEP)
        reach = (db.Region(ok) + db.Region(past)).sized(rule - 1)
        if (others & reach).is_empty() and (cuts & reach).is_empty() and tried(r, rule, True, ok, past):
            return "paint", bar(x, delta), "bar %.3f um off rail %d" % ((rule + delta) / 1000.0, i)
        x += STEP
    return None


def main():
    gds, cell, op = sys.argv[1:4]
    a = sys.argv[4:]
    ly, top = qalib.load_cell(gds, cell)
    F, _ = qalib.frame(ly, top)
    if F is None:
        sys.exit("damage_find: %s has no boundary" % cell)
    um = qalib.um
    r = qalib.region(ly, top, a[0] + ".drawing")
    cuts = db.Region()
    for c in CUTS:
        cuts += qalib.region(ly, top, c)
    if op == "space":
        found = space(r, F, um(float(a[1])), um(float(a[2])))
    elif op == "width":
        rule, delta = um(float(a[1])), um(float(a[2]))
        found = narrow(r, F, cuts, rule, delta) or free_bar(r, F, cuts, rule, delta, um(float(a[3])))
    elif op == "rail":
        found = rail_bar(r, F, qalib.region(ly, top, "mcon.drawing"), int(a[1]), *(um(float(v)) for v in a[2:6]))
    else:
        sys.exit("damage_find: unknown operation %s" % op)
    if found is None:
        sys.exit("damage_find: no place for '%s' on %s of %s" % (" ".join([op] + a), a[0], cell))
    action, b, what = found
    sys.stderr.write("damage_find: %s %s: %s %s\n" % (" ".join([op] + a), what, action, b))
    print("%s %.3f %.3f %.3f %.3f" % (action, b.left / 1000.0, b.bottom / 1000.0, b.right / 1000.0, b.top / 1000.0))


if __name__ == "__main__":
    main()
