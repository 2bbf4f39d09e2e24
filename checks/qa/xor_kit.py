"""XOR check: is a library cell, or one of its two rows, a kit cell's layout?

Usage: $PYTHON_EXE xor_kit.py --gds CELL.gds --cell NAME [--kit-gds KIT.gds]
Compares diffusion, poly and met1 of the cell with every cell of the kit's hd library GDS
(default libs.ref/<hd_lib>/gds/<hd_lib>.gds).
  rows     bottom row: y 0..row_height; top row: y row_height..cell_height mirrored about its
           centre (y -> cell_height - y), so that it reads as a normal row
  windows  a kit cell of row_height is slid across each row, a kit cell of cell_height across
           the whole cell; its window is its areaid.standardc box (stdcell_layer) moved by x.
           x takes every site step (k * site_width) where the window fits in the frame, and
           also every x, on any grid step, where one of the row's poly polygons is the kit
           cell's first poly polygon (the one furthest down-left that keeps off the window's
           sides) moved by x; each kit cell is tried as drawn and mirrored in x
  equal    the XOR of each of the three layers, both clipped to the window, is empty
Kit cells without diffusion or poly (fill, tap) equal any empty stretch and are skipped.
Rules: xor.bottom, xor.top, xor.whole fail on an equal window. Also printed: the nearest
miss (smallest XOR area of diffusion and poly) of each row, the counts and the run time.
Exit 0 none equal, 1 a match, 2 unusable input.
"""
import argparse
import os
import sys
import time

import klayout.db as db

import qalib
from qalib import fmt, rules, um

LAYERS = ("poly.drawing", "diff.drawing", "met1.drawing")


def key(p):
    return str(p.moved(-p.bbox().left, 0))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit-gds")
    a = ap.parse_args()
    t0 = time.time()
    kit = rules.kit()
    kgds = a.kit_gds or os.path.join(kit, "libs.ref", rules.r("hd_lib"), "gds", rules.r("hd_lib") + ".gds")
    rep = qalib.Report("xor_kit")
    ly, top = qalib.load_cell(a.gds, a.cell)
    F, _ = qalib.frame(ly, top)
    if F is None:
        qalib.die("%s has no boundary" % a.cell)
    W, H, rh, sw = F.right, um(rules.r("cell_height")), um(rules.r("row_height")), um(rules.r("site_width"))
    ours = {n: qalib.region(ly, top, n) for n in LAYERS}
    flip = db.Trans(db.Trans.M0, 0, H)
    targets = {
        "bottom": ({n: r & db.Region(db.Box(0, 0, W, rh)) for n, r in ours.items()}, rh),
        "top": ({n: r.transformed(flip) & db.Region(db.Box(0, 0, W, rh)) for n, r in ours.items()}, rh),
        "whole": ({n: r & db.Region(db.Box(0, 0, W, H)) for n, r in ours.items()}, H),
    }
    index = {}
    for t, (regs, h) in targets.items():
        d = {}
        for p in regs["poly.drawing"].each():
            d.setdefault(key(p), []).append(p.bbox().left)
        index[t] = d

    kly = db.Layout()
    try:
        kly.read(kgds)
    except RuntimeError as e:
        qalib.die("unreadable kit GDS %s: %s" % (kgds, str(e).split(" in Layout.read")[0]))
    kcells = sorted(kly.top_cells(), key=lambda c: c.name)
    aid = kly.find_layer(*rules.r("stdcell_layer"))
    kl = {n: kly.find_layer(*qalib.layer(n)) for n in LAYERS}
    stats = {t: {"windows": 0, "cells": 0, "offsite": 0, "match": [], "near": None} for t in targets}
    skipped, other_h, too_wide = [], 0, 0
    for kc in kcells:
        if aid is None or kc.bbox_per_layer(aid).empty():
            skipped.append(kc.name + "(no areaid)")
            continue
        wb = db.Region(kc.begin_shapes_rec(aid)).bbox()
        wk, hk = wb.width(), wb.height()
        kw = db.Box(0, 0, wk, hk)
        kr = {}
        for n in LAYERS:
            r = db.Region(kc.begin_shapes_rec(kl[n])) if kl[n] is not None else db.Region()
            kr[n] = (r.moved(-wb.left, -wb.bottom) & db.Region(kw))
        if kr["poly.drawing"].is_empty() and kr["diff.drawing"].is_empty():
            skipped.append(kc.name)
            continue
        tnames = ["bottom", "top"] if hk == rh else ["whole"] if hk == H else []
        if not tnames:
            other_h += 1
            continue
        if wk > W:
            too_wide += 1
            continue
        for orient in ("N", "FN"):
            kt = kr if orient == "N" else {n: r.transformed(db.Trans(db.Trans.M90, wk, 0)) for n, r in kr.items()}
            ref = [p for p in kt["poly.drawing"].each() if 0 < p.bbox().left and p.bbox().right < wk]
            ref = min(ref, key=lambda p: (p.bbox().bottom, p.bbox().left)) if ref else None
            for t in tnames:
                regs, h = targets[t]
                st = stats[t]
                st["cells"] += orient == "N"
                xs = set(range(0, W - wk + 1, sw))
                if ref is not None:
                    extra = {x - ref.bbox().left for x in index[t].get(key(ref), [])}
                    extra = {x for x in extra if 0 <= x <= W - wk}
                    st["offsite"] += len(extra - xs)
                    xs |= extra
                for x in sorted(xs):
                    st["windows"] += 1
                    win = db.Region(db.Box(x, 0, x + wk, h))
                    area, equal = 0, True
                    for n in LAYERS:
                        d = (regs[n] & win) ^ kt[n].moved(x, 0)
                        if not d.is_empty():
                            equal = False
                            if n != "met1.drawing":
                                area += d.area()
                    if equal:
                        st["match"].append("%s %s x=%s" % (kc.name, orient, fmt(x)))
                    if st["near"] is None or area < st["near"][0]:
                        st["near"] = (area, "%s %s x=%s" % (kc.name, orient, fmt(x)))
    dt = time.time() - t0
    for t in targets:
        st = stats[t]
        near = st["near"]
        rep.check("xor." + t, not st["match"],
                  "%s: %d kit cells, %d windows (%d off the site steps), %d equal%s; nearest miss %s, "
                  "XOR of diff+poly %.4f um2"
                  % ({"bottom": "bottom row", "top": "top row (mirrored)", "whole": "whole cell"}[t],
                     st["cells"], st["windows"], st["offsite"], len(st["match"]),
                     (": " + "; ".join(st["match"][:5])) if st["match"] else "",
                     near[1] if near else "-", near[0] / 1e6 if near else 0))
    rep.info("kit %s: %d cells; skipped without diff/poly: %d (%s); other heights: %d; wider than the cell: %d"
             % (os.path.basename(kgds), len(kcells), len(skipped), " ".join(skipped[:8]) + (" ..." if len(skipped) > 8 else ""),
                other_h, too_wide))
    rep.info("run time %.1f s" % dt)
    return rep.done()


if __name__ == "__main__":
    sys.exit(main())
