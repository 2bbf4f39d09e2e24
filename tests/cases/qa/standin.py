"""Stand-in for og_sdfso_4: a small double-height cell drawn to the template, for the QA cases.

Six inverters (three a row, the top row mirrored about its centre) give the cell the six signal
pins of og_sdfso_4 on li1; the frame, rails, li1 strips, well and marker follow template.rules.
Each input pin's li1 covers two track crossings (pin_access_min), the first crossing's
mcon-sized square flush with the pad's left edge and the second's 5 nm inside its right edge,
so that the cases can move a pin one grid step to lose an access point (fail) or keep both
(pass).
Not a flip-flop: only its geometry matters.
Usage: $PYTHON_EXE standin.py OUT.gds [SITES]
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "checks", "qa"))
import qalib  # noqa: E402
from qalib import rules, um  # noqa: E402

CELL = "og_sdfso_4"


def draw(sites):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    L = lambda n: ly.layer(*qalib.layer(n))
    box = lambda n, x0, y0, x1, y1: top.shapes(L(n)).insert(db.Box(x0, y0, x1, y1))
    text = lambda n, s, x, y: top.shapes(L(n)).insert(db.Text(s, db.Trans(db.Vector(x, y))))

    W, H = sites * um(rules.r("site_width")), um(rules.r("cell_height"))
    rw, lw = um(rules.r("rail_width")) // 2, um(rules.r("rail_li_width")) // 2
    m = um(rules.r("mcon_size"))
    box("prBoundary.boundary", 0, 0, W, H)
    top.shapes(ly.layer(*rules.r("stdcell_layer"))).insert(db.Box(0, 0, W, H))
    rails = rules.r("rails")
    for net, y in zip(rails[0::2], rails[1::2]):
        y = um(y)
        box("met1.drawing", 0, y - rw, W, y + rw)
        box("met1.pin", 0, y - rw, W, y + rw)
        text("met1.label", net, W // 2, y)
        if y in (0, H):   # li1 strip and contacts under the outer rails only
            box("li1.drawing", 0, y - lw, W, y + lw)
            for x in range(um(rules.r("site_width")) // 2, W, um(rules.r("site_width"))):
                box("mcon.drawing", x - m // 2, y - m // 2, x + m // 2, y + m // 2)
    ov = um(rules.r("nwell_overhang"))
    box("nwell.drawing", -ov, um(rules.r("nwell_y0")), W + ov, um(rules.r("nwell_y1")))
    # body pins as the hd cells mark them: a label and a small pin box on the well
    rh = um(rules.r("row_height"))
    box("nwell.pin", W // 2 - m // 2, rh - m // 2, W // 2 + m // 2, rh + m // 2)
    text("nwell.label", "VPB", W // 2, rh)
    for y0, y1 in ((-rw, um(rules.r("nwell_y0"))), (um(rules.r("nwell_y1")), H + rw)):
        box("pwell.drawing", 0, y0, W, y1)
    box("pwell.pin", W // 2 - m // 2, -m // 2, W // 2 + m // 2, m // 2)
    text("pwell.label", "VNB", W // 2, 0)

    pins = [("CLK", 0), ("D", 1380), ("SE", 2760), ("SI", 460), ("Q", 1840), ("SO", 3220)]
    for k, (name, x0) in enumerate(pins):
        mirror = k >= 3
        fy = (lambda y: H - y) if mirror else (lambda y: y)

        def b(n, x0_, y0, x1, y1):
            ya, yb = sorted((fy(y0), fy(y1)))
            box(n, x0 + x0_, ya, x0 + x1, yb)
        # n and p devices: one vertical gate at the X track x0+690
        b("diff.drawing", 300, 300, 1280, 820)       # nfet W 0.52
        b("nsdm.drawing", 180, 190, 1400, 1000)
        b("diff.drawing", 300, 1500, 1280, 2340)     # pfet W 0.84
        b("psdm.drawing", 180, 1340, 1400, 2530)
        b("hvtp.drawing", 180, 1340, 1400, 2530)
        b("poly.drawing", 615, 150, 765, 2570)
        b("poly.drawing", 145, 1020, 765, 1360)      # gate pad
        b("npc.drawing", 75, 980, 505, 1400)
        b("licon1.drawing", 145, 1105, 315, 1275)
        # input pin: li1 over two crossings, (x0+230, 1.19) and (x0+690, 1.19), its left edge
        # flush with the first one's mcon square and its right edge 5 nm past the second's
        b("li1.drawing", 145, 1020, 780, 1360)
        # sources to the rails
        b("licon1.drawing", 375, 475, 545, 645)
        b("li1.drawing", 360, 0, 560, 730)
        b("licon1.drawing", 375, 1835, 545, 2005)
        b("li1.drawing", 360, 1750, 560, 2720 + 85)
        b("mcon.drawing", 375, 2635, 545, 2805)
        # output: drains joined by an li1 strip on the X track x0+1150
        b("licon1.drawing", 1065, 475, 1235, 645)
        b("licon1.drawing", 1065, 1835, 1235, 2005)
        b("li1.drawing", 1065, 390, 1235, 2410)
        if name in ("Q", "SO"):   # outputs label the drain strip; their gates are internal
            b("li1.pin", 1065, 390, 1235, 2410)
            text("li1.label", name, x0 + 1150, fy(1400))
        else:
            b("li1.pin", 145, 1020, 780, 1360)
            text("li1.label", name, x0 + 300, fy(1190))
    return ly


if __name__ == "__main__":
    out = sys.argv[1]
    sites = int(sys.argv[2]) if len(sys.argv) > 2 else 12
    ly = draw(sites)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(out, opt)
    print("wrote %s (%d sites)" % (out, sites))
