"""Template check of a library cell: its GDS and LVS netlist against template.rules.

Usage: $PYTHON_EXE template_check.py --gds CELL.gds --netlist CELL.lvs.spice --cell NAME
Prints one PASS/FAIL line a rule with the measured value; exit 0 all pass, 1 a rule failed,
2 unusable input. With --unmet UNMET.md, a width.max or met1.other miss, or a pin.NAME miss
on the count of access points alone (at least one, fewer than pin_access_min), whose row (as this script writes it:
'| CELL width | ... | checks/qa/template_check.py |') is in the file prints as UNMET and does
not fail; a row of this script and cell that the run does not produce fails
(unmet.rows). --write-unmet rewrites this script's rows of that cell in the file. Every other
rule is a hard gate.

Rules (ids as printed):
  frame       place-and-route boundary present, lower-left corner at (0,0)
  height      frame height == cell_height
  width.grid  frame width a whole number of site_width
  width.max   at most max_sites_<cell without og_> sites
  areaid      areaid.standardc (stdcell_layer) covers the frame
  railN       met1 rail N of 'rails': narrowest section == rail_width, centred on its line,
              covering the frame's width
  railnetN    labels on the rail's net are exactly the rail's net name
  met1.other  no met1 outside the rails (the extra met1's count, area, length are printed)
  met1.twin   until then, the met1 outside the rails, as area over the kit's met1 width (the
              comparison report's measure), at most the kit twin's (met1_twin_<cell>), measured
              in the kit's GDS
  met1.pins   no met1 outside the rails over any signal pin's li1
  pins.rows   the signal pins' access points lie in both rows
  nwell       nwell is one box: nwell_y0..nwell_y1, overhanging the frame by nwell_overhang
  pin.NAME    every signal port of the schematic (ports minus rail and body nets) is labelled
              on li1, alone on its net, and reachable on the hd li1 track grid (below) at
              pin_access_min or more crossings (an access point each)
  device.type every device (X, M, D, Q element; plain R, C, L are taken as parasitics) is
              the template's nfet or pfet
  device.w    every device W >= fet_min_w
  tap         no tap layer in the cell

Track-grid criterion of an access point: a crossing of an li1 X track and an li1 Y track
(offset + k * pitch from the kit's tracks file, inside the frame) where a square of side
mcon_size centred on the crossing lies inside the li1 of the pin's net and does not overlap
met1. That is where a router can drop an mcon (li1 encloses mcon by 0 in sky130) from a
met1 track without touching a rail. The pin's li1 is all li1 connected to its label through
li1, licon, poly, source/drain diffusion and mcon, the shape Magic writes as the LEF pin.
Also printed: crossings merely inside the li1 (the weaker point criterion).
"""
import argparse
import os
import re
import sys

import klayout.db as db

import qalib
from qalib import fmt, rules, um

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "report"))
import report  # noqa: E402


def rail_section(met1, W, yc):
    """Narrowest vertical section of the met1 rail through line y=yc inside x 0..W:
    (bottom, top, covered length along the line), or None if no met1 there."""
    line = met1 & db.Region(db.Box(0, yc - 1, W, yc + 1))
    if line.is_empty():
        return None
    P = met1.interacting(line) & db.Region(db.Box(0, yc - 10 ** 6, W, yc + 10 ** 6))
    tops, bots = [], []
    for e in P.edges().each():
        if e.dy() != 0:
            continue
        if e.y1 > yc and e.dx() > 0:      # hull runs clockwise: interior below an edge going +x
            tops.append(e.y1)
        elif e.y1 < yc and e.dx() < 0:
            bots.append(e.y1)
    covered = sum(p.bbox().width() for p in line.each())
    return (max(bots) if bots else None, min(tops) if tops else None, covered)


def read_netlist(path, cell):
    """Devices of a SPICE netlist: [(name, model, {param: value})], values in um (W, L).
    The netlist must hold the .subckt of 'cell' and its .ends: an empty or cut file is
    unusable input, not a netlist without devices."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError:
        qalib.die("no netlist %s" % path)
    lines = []
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    heads = [i for i, ln in enumerate(lines) if ln.split()[:2] and ln.split()[0].lower() == ".subckt"
             and ln.split()[1:2] == [cell]]
    if not heads:
        qalib.die("netlist %s has no .subckt %s" % (path, cell))
    if not any(ln.split()[:1] and ln.split()[0].lower() == ".ends" for ln in lines[heads[0]:]):
        qalib.die("netlist %s is cut: no .ends after .subckt %s" % (path, cell))
    scale, subckts, elems = None, set(), []
    for ln in lines:
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        if k == ".option" or k == ".options":
            m = re.search(r"scale\s*=\s*(\S+)", ln, re.I)
            if m:
                scale = si(m.group(1))
        elif k == ".subckt":
            subckts.add(w[1])
        elif k[0] in "xmrcdlq":
            pos = [t for t in w[1:] if "=" not in t]
            par = dict(t.split("=", 1) for t in w[1:] if "=" in t)
            elems.append((w[0], k[0], pos, par))
    devs, parasitics = [], 0
    for name, kind, pos, par in elems:
        if kind in "rcl":
            parasitics += 1                  # extracted R, C, L elements: not devices
            continue
        model = pos[-1] if pos else "?"
        if kind == "x" and model in subckts:
            continue                         # a subcircuit instance, its devices are listed
        vals = {}
        for p in ("w", "l"):
            for key in par:
                if key.lower() == p:
                    vals[p] = to_um(par[key], scale)
        devs.append((name, model if kind in "xm" else kind.upper() + "-element", vals))
    return devs, parasitics


def si(s):
    m = re.match(r"^([-+0-9.eE]+)(meg|[fpnumk])?", s.strip().lower())
    if not m:
        raise ValueError(s)
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(m.group(1)) * mult[m.group(2)], m.group(2) is not None


def to_um(s, scale):
    v, has_unit = si(s)
    if scale is not None:
        return v * scale[0] * 1e6
    if has_unit or v < 1e-3:
        return v * 1e6
    return v


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--unmet", help="UNMET.md: width.max and met1.other misses recorded there do not fail")
    ap.add_argument("--write-unmet", action="store_true", help="rewrite this check's rows of --unmet")
    a = ap.parse_args()
    rules.kit()
    rep = qalib.Report("template_check", "checks/qa/template_check.py", a.cell, a.unmet, a.write_unmet)
    ly, top = qalib.load_cell(a.gds, a.cell)
    H, site = um(rules.r("cell_height")), um(rules.r("site_width"))
    maxrule = "max_sites_" + re.sub(r"^og_", "", a.cell)
    max_sites = rules.r(maxrule)

    # --- frame -------------------------------------------------------------------------
    F, src = qalib.frame(ly, top)
    if F is None:
        aid = qalib.region(ly, top, rules.r("stdcell_layer"))
        F = aid.bbox() if not aid.is_empty() else top.bbox()
        rep.check("frame", False, "no place-and-route boundary (prBoundary) in %s; the rules below use "
                  "the %s (%s,%s;%s,%s)" % (a.cell, "areaid box" if not aid.is_empty() else "cell bbox",
                                            fmt(F.left), fmt(F.bottom), fmt(F.right), fmt(F.top)))
    else:
        rep.check("frame", F.left == 0 and F.bottom == 0,
                  "boundary %s box (%s,%s;%s,%s), lower-left must be (0,0)"
                  % (src, fmt(F.left), fmt(F.bottom), fmt(F.right), fmt(F.top)))
    W = F.right
    rep.check("height", F.height() == H, "height %s um (cell_height %s)" % (fmt(F.height()), fmt(H)))
    rep.check("width.grid", F.width() % site == 0, "width %s um = %.4f sites of %s"
              % (fmt(F.width()), F.width() / site, fmt(site)))
    n = F.width() / site
    rep.check("width.max", n <= max_sites, "%.4f sites (%s %d)" % (n, maxrule, max_sites),
              row=("width", "<= %d sites (%s)" % (max_sites, maxrule), "%.4g sites (%s um)" % (n, fmt(F.width()))))
    aid = qalib.region(ly, top, rules.r("stdcell_layer"))
    bare = db.Region(F) - aid
    rep.check("areaid", bare.is_empty(), "areaid.standardc %d/%d leaves %.4f um2 of the frame uncovered"
              % (tuple(rules.r("stdcell_layer")) + (bare.area() / 1e6,)))

    # --- rails ---------------------------------------------------------------------------
    nets = qalib.Nets(ly, top)
    met1 = qalib.region(ly, top, "met1.drawing")
    rw = um(rules.r("rail_width"))
    rails = rules.r("rails")
    expect = db.Region()
    for i, (net, y) in enumerate(zip(rails[0::2], rails[1::2])):
        yc = um(y)
        E = db.Box(0, yc - rw // 2, W, yc + rw // 2)
        expect.insert(E)
        sec = rail_section(met1, W, yc)
        if sec is None or sec[0] is None or sec[1] is None:
            rep.check("rail%d" % i, False, "%s rail at y=%s: no met1 rail across the line" % (net, fmt(yc)))
        else:
            y0, y1, cov = sec
            gap = (db.Region(E) - met1).area() / 1e6
            rep.check("rail%d" % i, y1 - y0 == rw and y0 + y1 == 2 * yc and gap == 0,
                      "%s rail: met1 %s..%s, width %s (rail_width %s), centre %s (line %s), "
                      "covers %s of %s um along the line, %.4f um2 of the rail box uncovered"
                      % (net, fmt(y0), fmt(y1), fmt(y1 - y0), fmt(rw), fmt((y0 + y1) / 2), fmt(yc),
                         fmt(cov), fmt(W), gap))
        found = set()
        for p in (met1 & db.Region(db.Box(0, yc - 1, W, yc + 1))).each():
            b = p.bbox()
            found.update(nets.names(nets.probe("met1.drawing", db.Point(b.center().x, yc))))
        rep.check("railnet%d" % i, found == {net}, "rail at y=%s: labels on its net %s (want %s)"
                  % (fmt(yc), ",".join(sorted(found)) or "none", net))
    extra = met1 - expect
    # length of each extra shape: its longer side (a strap or a via pad)
    length = sum(max(p.bbox().width(), p.bbox().height()) for p in extra.each())
    rep.check("met1.other", extra.is_empty(), "met1 outside the rails: %d shapes, %.4f um2, length %s um "
              "(sum of each shape's longer side)%s"
              % (extra.count(), extra.area() / 1e6, fmt(length),
                 "".join(" [%s]" % p.bbox() for p in list(extra.each())[:4])),
              row=("met1 outside the rails", "none (%s only in the rails)" % rules.r("rail_layer"),
                   "%d shapes, %.4f um2, length %s um (longer sides)" % (extra.count(), extra.area() / 1e6, fmt(length))))

    # internal met1 against the kit twin's, by the comparison report's measure (area outside
    # the rails over the met1 width); the twin is named in the rule table (T5: at most the
    # twin's until none is left)
    twin = rules.r("met1_twin_" + re.sub(r"^og_", "", a.cell))
    kit = rules.kit()
    w1 = report.met1_width(kit)
    hd = rules.r("hd_lib")
    kgds = os.path.join(kit, "libs.ref", hd, "gds", hd + ".gds")
    ka = report.geometry(kgds, twin, [0.0, float(rules.r("row_height"))], kit, w1)[2]
    ours = (extra & db.Region(F)).area() / 1e6 / w1
    rep.check("met1.twin", ours <= ka / w1 + 1e-9, "internal met1 %.4f um (area %.4f um2 / width %s um), "
              "kit twin %s %.4f um" % (ours, ours * w1, w1, twin, ka / w1))

    # --- well --------------------------------------------------------------------------
    nw = qalib.region(ly, top, "nwell.drawing")
    ov = um(rules.r("nwell_overhang"))
    want = db.Box(-ov, um(rules.r("nwell_y0")), W + ov, um(rules.r("nwell_y1")))
    b = nw.bbox()
    rep.check("nwell", (nw ^ db.Region(want)).is_empty(),
              "nwell: %d polygon(s), bbox (%s,%s;%s,%s), want one box (%s,%s;%s,%s), covers y=%s: %s"
              % (nw.count(), fmt(b.left), fmt(b.bottom), fmt(b.right), fmt(b.top), fmt(want.left),
                 fmt(want.bottom), fmt(want.right), fmt(want.top), fmt(um(rails[3])),
                 not (db.Region(db.Box(0, um(rails[3]) - 1, W, um(rails[3]) + 1)) - nw).is_empty() and "no" or "yes"))

    # --- pins ----------------------------------------------------------------------------
    signals, ports = qalib.signal_ports(a.cell)
    xo, xp = (um(v) for v in rules.tracks(rules.r("pin_layer"), "X"))
    yo, yp = (um(v) for v in rules.tracks(rules.r("pin_layer"), "Y"))
    h = um(rules.r("mcon_size")) // 2
    cross = [(x, y) for x in range(xo, W + 1, xp) for y in range(yo, F.top + 1, yp)]
    alltexts = qalib.texts(ly, top, ["li1.label", "li1.pin", "met1.label", "met1.pin"])
    pinshapes = qalib.region(ly, top, "li1.pin")
    li1 = qalib.region(ly, top, "li1.drawing")
    over, rows_of = [], {}
    for s in signals:
        where = sorted({n for t, p, n in alltexts if t == s})
        pn = nets.nets_named(s, "li1.drawing")
        if len(pn) != 1:
            rep.check("pin." + s, False, "%s: %s" % (s, "labels on %d unconnected li1 shapes" % len(pn) if pn else
                                                   "no label on an li1 shape (labels on: %s)" % (",".join(where) or "none")))
            continue
        net = pn[0]
        names = nets.names(net)
        shape = nets.shapes(net, "li1.drawing")
        good, inside, near = [], 0, None
        c = shape.bbox().center()
        for x, y in sorted(cross, key=lambda q: abs(q[0] - c.x) + abs(q[1] - c.y)):
            inside += any(p.inside(db.Point(x, y)) for p in shape.each())
            sq = db.Region(db.Box(x - h, y - h, x + h, y + h))
            off = (sq - shape).area() + (sq & met1).area()
            if off == 0:
                good.append((x, y))
            elif near is None or off < near[0]:
                near = (off, x, y)
        # clearance of the best square: how far it could grow (grid steps, up to one track pitch)
        clear = -1
        for x, y in good:
            lo, hi = 0, min(xp, yp) // 5
            while lo < hi:
                mid = (lo + hi + 1) // 2
                d = 5 * mid
                if (db.Region(db.Box(x - h - d, y - h - d, x + h + d, y + h + d)) - shape).is_empty():
                    lo = mid
                else:
                    hi = mid - 1
            clear = max(clear, 5 * lo)
        lbl = [p for t, p, n in nets.all_texts if t == s and n.startswith("li1")]
        pins = db.Region([q for q in pinshapes.each() if any(q.inside(p) for p in lbl)])
        offli = pins - li1
        amin = int(rules.r("pin_access_min"))
        sound = names == [s] and offli.is_empty()
        # a sound pin with at least one access point but fewer than pin_access_min is a figure
        # UNMET.md may record; a pin with none is unroutable and always fails
        rep.check("pin." + s, bool(sound and len(good) >= amin),
                  "%s: net labels %s; li1 %.4f um2; %d crossings take an mcon square (%s%s), "
                  "best clearance %s um; %d crossings inside; li1.pin shape at label %s"
                  % (s, ",".join(names), shape.area() / 1e6, len(good),
                     " ".join("(%s,%s)" % (fmt(x), fmt(y)) for x, y in good[:3]), " ..." if len(good) > 3 else "",
                     fmt(clear) if good else "-", inside, "none" if pins.is_empty() else ("on li1" if offli.is_empty() else
                                                              "OFF li1 by %.4f um2" % (offli.area() / 1e6))),
                  row=("pin %s access points" % s, ">= %d on-grid (pin_access_min)" % amin, "%d" % len(good))
                  if sound and good else None)
        lap = extra & shape
        if not lap.is_empty():
            over.append("%s %.4f um2 at %s" % (s, lap.area() / 1e6, lap.bbox()))
        for x, y in good:
            rows_of.setdefault("bottom" if y < F.top // 2 else "top", []).append(s)
        if not good:
            b = shape.bbox()
            rep.info("%s li1 bbox (%s,%s;%s,%s); nearest crossing (%s,%s): %.0f%% of its square off the pin or on met1"
                     % (s, fmt(b.left), fmt(b.bottom), fmt(b.right), fmt(b.top), fmt(near[1]), fmt(near[2]),
                        100.0 * near[0] / (2 * h) ** 2) if near else "%s: no crossing in the frame" % s)

    # met1 left inside the cell must leave every pin's li1 open to the router (the LEF turns
    # it into an obstruction), and the pins are spread over both rows (T3)
    rep.check("met1.pins", not over, "met1 outside the rails over a signal pin's li1: %s"
              % ("; ".join(over) if over else "none"))
    rep.check("pins.rows", set(rows_of) == {"bottom", "top"}, "access points in the bottom row: %s; in the top row: %s"
              % (" ".join(sorted(set(rows_of.get("bottom", [])))) or "none",
                 " ".join(sorted(set(rows_of.get("top", [])))) or "none"))

    # --- devices -------------------------------------------------------------------------
    devs, parasitics = read_netlist(a.netlist, a.cell)
    fets = {rules.r("nfet"), rules.r("pfet")}
    other = [d for d in devs if d[1] not in fets]
    counts = {}
    for d in devs:
        counts[d[1]] = counts.get(d[1], 0) + 1
    rep.check("device.type", devs and not other,
              "%d devices: %s%s; %d plain R/C/L elements ignored"
              % (len(devs), ", ".join("%s x%d" % kv for kv in sorted(counts.items())),
                 (" ; not allowed: " + " ".join("%s(%s)" % (d[0], d[1]) for d in other[:5])) if other else "",
                 parasitics))
    ws = [(d[2].get("w"), d[0]) for d in devs]
    miss = [n for w, n in ws if w is None]
    wmin = min((w, n) for w, n in ws if w is not None) if len(miss) < len(ws) else (None, "-")
    ls = [d[2]["l"] for d in devs if "l" in d[2]]
    fmw = rules.r("fet_min_w")
    rep.check("device.w", devs and not miss and wmin[0] >= fmw - 1e-9,
              "smallest W %s um (%s), fet_min_w %s; %d without W; L %s..%s um"
              % ("%.3f" % wmin[0] if wmin[0] is not None else "-", wmin[1], fmw, len(miss),
                 "%.3f" % min(ls) if ls else "-", "%.3f" % max(ls) if ls else "-"))

    # --- tap ---------------------------------------------------------------------------------
    tap = qalib.region(ly, top, "tap.drawing")
    rep.check("tap", tap.is_empty(), "tap %d/%d: %d shapes, %.4f um2" % (qalib.layer("tap.drawing") + (
        tap.count(), tap.area() / 1e6)))
    if nets.loose:
        rep.info("labels on no shape: " + " ".join("%s@(%s,%s)" % (s, fmt(p.x), fmt(p.y)) for s, p, n in nets.loose))
    return rep.done()


if __name__ == "__main__":
    sys.exit(main())
