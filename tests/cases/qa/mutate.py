"""Edits that turn a good cell view into a QA case: one named operation on a GDS, a netlist or a LEF.

Usage: $PYTHON_EXE mutate.py KIND FILE CELL OP ARGS...   (FILE is edited in place)
  gds  frame DX DY                 resize the boundary and areaid.standardc boxes (um)
  gds  stretchx DX                 move every vertex at or right of the frame's right edge by DX
  gds  rail I DW                   make rail I of 'rails' DW wider (half each side)
  gds  relabel I NET               rename the met1 labels on rail I
  gds  addbox LAYER X0 Y0 X1 Y1    add a box on a kit layer (name as in the kit's .lyp)
  gds  movepin NAME DX DY          move the li1 polygon under pin label NAME, its li1.pin shape and labels
  gds  boxedges LAYER DL DB DR DT  move the edges of a layer that is one box
  gds  unlabel NAME                delete the li1 labels (and pin texts) NAME: the port is gone
  gds  clear LAYER                 delete every shape of a kit layer
  gds  kitcopy KITCELL HALF X FLIP NUDGE
                                   replace diff, poly, met1 of the window at X (um) of row HALF
                                   (bottom|top|whole, top mirrored about its centre) by the kit cell's;
                                   FLIP 1 mirrors the kit cell in x; NUDGE 1 moves one of its poly
                                   shapes one grid step (0.005 um) right
  net  devw INDEX W                set W of the INDEX-th device
  net  devmodel INDEX MODEL        set the model of the INDEX-th device
  lef  pinmove PIN DX DY           move every rect of PIN
  lef  pinedges PIN K DL DB DR DT move the edges of rect K of PIN (K 'east': its rect reaching furthest right)
  lef  set BLOCK KEY WORDS...      set statement KEY in the MACRO CELL (BLOCK=macro) or SITE (BLOCK=site)
  lef  sub OLD NEW                 replace the first occurrence of the text OLD
  lef  noobs                       delete the macro's OBS
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "checks", "qa"))
import qalib  # noqa: E402
from qalib import rules, um  # noqa: E402


def li(ly, name):
    return ly.layer(*qalib.layer(name)) if isinstance(name, str) else ly.layer(*name)


def put(top, lidx, reg):
    top.shapes(lidx).clear()
    top.shapes(lidx).insert(reg)


def gds(path, cell, op, a):
    ly, top = qalib.load_cell(path, cell)
    F, _ = qalib.frame(ly, top)
    bound = [ly.layer(*ld) for n in ("prBoundary.boundary", "boundary") for ld in qalib.all_layers(n)
             if not qalib.region(ly, top, ld).is_empty()]
    aid = ly.layer(*rules.r("stdcell_layer"))
    if op == "frame":
        nb = db.Box(0, 0, F.right + um(float(a[0])), F.top + um(float(a[1])))
        for lidx in bound + [aid]:
            put(top, lidx, db.Region(nb))
    elif op == "stretchx":
        dx, x0 = um(float(a[0])), F.right
        for lidx in ly.layer_indexes():
            sh = top.shapes(lidx)
            for s in list(sh.each()):
                if s.is_text():
                    if s.text.x >= x0:
                        s.text = s.text.moved(dx, 0)
                    continue
                p = s.polygon
                pts = [db.Point(q.x + dx if q.x >= x0 else q.x, q.y) for q in p.each_point_hull()]
                s.polygon = db.Polygon(pts)
    elif op == "rail":
        i, dw = int(a[0]), um(float(a[1]))
        yc, rw = um(rules.r("rails")[2 * i + 1]), um(rules.r("rail_width"))
        m1 = li(ly, "met1.drawing")
        r = qalib.region(ly, top, "met1.drawing") - db.Region(db.Box(0, yc - rw // 2, F.right, yc + rw // 2))
        r.insert(db.Box(0, yc - (rw + dw) // 2, F.right, yc + (rw + dw) // 2))
        put(top, m1, r)
    elif op == "relabel":
        i, net = int(a[0]), a[1]
        yc, rw = um(rules.r("rails")[2 * i + 1]), um(rules.r("rail_width"))
        n = 0
        for name in ("met1.label", "met1.pin"):
            for s in top.shapes(li(ly, name)).each():
                if s.is_text() and abs(s.text.y - yc) <= rw // 2:
                    t = s.text
                    t.string = net
                    s.text = t
                    n += 1
        if not n:
            sys.exit("relabel: no met1 label on rail %d" % i)
    elif op == "addbox":
        top.shapes(li(ly, a[0])).insert(db.Box(*(um(float(v)) for v in a[1:5])))
    elif op == "movepin":
        name, v = a[0], db.Vector(um(float(a[1])), um(float(a[2])))
        pts = []
        for ln in ("li1.label", "li1.pin"):
            for s in top.shapes(li(ly, ln)).each():
                if s.is_text() and s.text.string == name:
                    pts.append(db.Point(s.text.x, s.text.y))
        if not pts:
            sys.exit("movepin: no li1 label %s" % name)
        for ln in ("li1.drawing", "li1.pin"):
            r = qalib.region(ly, top, ln)
            hit = db.Region([p for p in r.each() if any(p.inside(q) for q in pts)])
            put(top, li(ly, ln), (r - hit) + hit.moved(v))
        for ln in ("li1.label", "li1.pin"):
            for s in top.shapes(li(ly, ln)).each():
                if s.is_text() and s.text.string == name:
                    s.text = s.text.moved(v)
    elif op == "unlabel":
        n = 0
        for ln in ("li1.label", "li1.pin"):
            sh = top.shapes(li(ly, ln))
            for s in [s for s in sh.each() if s.is_text() and s.text.string == a[0]]:
                sh.erase(s)
                n += 1
        if not n:
            sys.exit("unlabel: no li1 label %s" % a[0])
    elif op == "clear":
        for ld in qalib.all_layers(a[0]):
            top.shapes(ly.layer(*ld)).clear()
    elif op == "boxedges":
        r = qalib.region(ly, top, a[0])
        if r.count() != 1 or not r[0].is_box():
            sys.exit("boxedges: %s is not one box" % a[0])
        b = r.bbox()
        d = [um(float(v)) for v in a[1:5]]
        put(top, li(ly, a[0]), db.Region(db.Box(b.left + d[0], b.bottom + d[1], b.right + d[2], b.top + d[3])))
    elif op == "kitcopy":
        kcell, half, x, flip, nudge = a[0], a[1], um(float(a[2])), a[3] == "1", a[4] == "1"
        kly, ktop = qalib.load_cell(os.path.join(rules.kit(), "libs.ref", rules.r("hd_lib"), "gds",
                                                 rules.r("hd_lib") + ".gds"), kcell)
        wb = qalib.region(kly, ktop, rules.r("stdcell_layer")).bbox()
        H, kh = um(rules.r("cell_height")), wb.height()
        t = db.Trans(x, 0)
        if flip:
            t = t * db.Trans(db.Trans.M90, wb.width(), 0)
        if half == "top":
            t = db.Trans(db.Trans.M0, 0, H) * t
        win = db.Box(x, H - kh, x + wb.width(), H) if half == "top" else db.Box(x, 0, x + wb.width(), kh)
        for n in ("diff.drawing", "poly.drawing", "met1.drawing"):
            k = qalib.region(kly, ktop, n).moved(-wb.left, -wb.bottom) & db.Region(db.Box(0, 0, wb.width(), kh))
            if nudge and n == "poly.drawing":
                first = db.Region(k[0])
                k = (k - first) + first.moved(5, 0)
            ours = qalib.region(ly, top, n) - db.Region(win)
            put(top, li(ly, n), ours + k.transformed(t))
    else:
        sys.exit("unknown gds operation %s" % op)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    opt.add_cell(top.cell_index())
    ly.write(path, opt)


def net(path, op, a):
    lines = open(path).read().split("\n")
    devs = [i for i, ln in enumerate(lines) if ln[:1] in "Xx" and re.search(r"\bw=", ln, re.I)]
    i = devs[int(a[0])]
    if op == "devw":
        lines[i] = re.sub(r"\b([wW])=\S+", lambda m: m.group(1) + "=" + a[1], lines[i])
    elif op == "devmodel":
        w = lines[i].split()
        k = max(j for j, t in enumerate(w) if "=" not in t)
        w[k] = a[1]
        lines[i] = " ".join(w)
    else:
        sys.exit("unknown net operation %s" % op)
    open(path, "w").write("\n".join(lines))


def lef(path, cell, op, a):
    text = open(path).read()
    m = re.search(r"^MACRO %s\b.*?^END %s\b" % (cell, cell), text, re.S | re.M)
    if not m:
        sys.exit("no MACRO %s in %s" % (cell, path))
    mac = text[m.start():m.end()]
    if op in ("pinmove", "pinedges"):
        pm = re.search(r"^\s*PIN %s\b.*?^\s*END %s\b" % (a[0], a[0]), mac, re.S | re.M)
        if not pm:
            sys.exit("no PIN %s" % a[0])
        pin, k = pm.group(0), [0]
        rx = r"(RECT\s+)([-0-9. ]+?)(\s*;)"
        rects = [[float(x) for x in r.group(2).split()] for r in re.finditer(rx, pin)]
        if op == "pinedges":
            want = max(range(len(rects)), key=lambda j: max(rects[j][0], rects[j][2])) if a[1] == "east" else int(a[1])
            d = [float(x) for x in a[2:6]]

        def rect(r):
            v = [float(x) for x in r.group(2).split()]
            if op == "pinmove":
                dx, dy = float(a[1]), float(a[2])
                v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
            elif k[0] == want:
                x0, y0, x1, y1 = min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3])
                v = [x0 + d[0], y0 + d[1], x1 + d[2], y1 + d[3]]
            k[0] += 1
            return r.group(1) + " ".join("%.3f" % x for x in v) + r.group(3)
        pin2 = re.sub(rx, rect, pin)
        mac = mac.replace(pin, pin2)
    elif op == "set":
        if a[0] == "macro":
            mac = re.sub(r"^(\s*)%s\b[^;\n]*;" % a[1], lambda r: r.group(1) + " ".join(a[1:]) + " ;",
                         mac, count=1, flags=re.M)
        else:
            sm = re.search(r"^SITE (\S+).*?^END \1", text, re.S | re.M)
            site = re.sub(r"^(\s*)%s\b[^;\n]*;" % a[1], lambda r: r.group(1) + " ".join(a[1:]) + " ;",
                          sm.group(0), count=1, flags=re.M)
            text = text.replace(sm.group(0), site)
    elif op == "addrect":
        # one more shape on layer a[1] in the first PORT of PIN a[0]
        pm = re.search(r"^\s*PIN %s\b.*?^\s*END %s\b" % (a[0], a[0]), mac, re.S | re.M)
        if not pm:
            sys.exit("no PIN %s" % a[0])
        pin = pm.group(0)
        pin2 = re.sub(r"^(\s*)PORT\s*$", lambda r: "%sPORT\n%s  LAYER %s ;\n%s    RECT %s ;"
                      % (r.group(1), r.group(1), a[1], r.group(1), " ".join(a[2:6])), pin, count=1, flags=re.M)
        if pin2 == pin:
            sys.exit("no PORT in PIN %s" % a[0])
        mac = mac.replace(pin, pin2)
    elif op == "noobs":
        mac = re.sub(r"^\s*OBS\b.*?^\s*END\s*$\n?", "", mac, count=1, flags=re.S | re.M)
    elif op == "sub":
        if a[0] not in text:
            sys.exit("sub: no '%s'" % a[0])
        text = text.replace(a[0], a[1], 1)
        open(path, "w").write(text)
        return
    else:
        sys.exit("unknown lef operation %s" % op)
    text = text[:m.start()] + mac + text[m.end():] if op != "set" or a[0] == "macro" else text
    open(path, "w").write(text)


if __name__ == "__main__":
    kind, path, cell, op, args = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5:]
    if kind == "gds":
        gds(path, cell, op, args)
    elif kind == "net":
        net(path, op, args)
    elif kind == "lef":
        lef(path, cell, op, args)
    else:
        sys.exit("unknown kind %s" % kind)
