"""Shared pieces of the library QA checks: kit layers, cell loading, connectivity, ports, LEF.

Numbers of the template come from template.rules (common/rules.py); GDS layer numbers come
from the kit's KLayout layer properties file, by name, so that none is typed here.
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common"))
import rules  # noqa: E402
import unmet  # noqa: E402


class Report:
    """Rule results: 'PASS rule  text' / 'FAIL rule  text' lines; the exit status counts FAILs.

    A rule given a 'row' (figure, target, measured) is a figure that UNMET.md may record: with
    'unmet' (a path) a miss whose row is in that file, word for word, prints as UNMET and does
    not fail, and a row of this source and cell that the run does not produce fails as stale
    ('unmet.rows'); with 'write' the file's rows of this source and cell are rewritten to the
    misses of this run (the file's other lines are kept)."""

    def __init__(self, name, source=None, cell=None, unmet=None, write=False):
        self.name, self.failed, self.count, self.n_unmet = name, [], 0, 0
        self.source, self.cell, self.unmet, self.write, self.rows = source, cell, unmet, write, []
        self.have = []
        if unmet:
            try:
                with open(unmet) as f:
                    self.lines = f.read().rstrip("\n").split("\n")
            except OSError:
                die("no UNMET file %s" % unmet)
            self.have = [ln.strip() for ln in self.lines if self.mine(ln)]

    def mine(self, line):
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        return len(c) == 4 and c[3] == self.source and c[0].startswith(self.cell + " ")

    def check(self, rule, ok, text, row=None):
        self.count += 1
        tag = "PASS" if ok else "FAIL"
        if not ok and row is not None:
            r = "| %s %s | %s | %s | %s |" % ((self.cell,) + tuple(row) + (self.source,))
            self.rows.append(r)
            if self.write or r in self.have:
                tag, ok = "UNMET", True
                self.n_unmet += 1
        print("%-4s %-18s %s" % (tag, rule, text))
        if not ok:
            self.failed.append(rule)
        return ok

    def info(self, text):
        print("     %s" % text)

    def done(self):
        if self.unmet and self.write:
            keep = [ln for ln in self.lines if not self.mine(ln)]
            with open(self.unmet, "w") as f:
                f.write("\n".join(unmet.place(keep, self.rows)) + "\n")
            self.info("wrote %d rows of %s for %s to %s" % (len(self.rows), self.source, self.cell, self.unmet))
        elif self.unmet:
            stale = [r for r in self.have if r not in self.rows]
            self.check("unmet.rows", not stale, "%s: %d rows of %s for %s, %d match this run%s"
                       % (self.unmet, len(self.have), self.source, self.cell, len(self.have) - len(stale),
                          "; stale: " + " ; ".join(stale) if stale else ""))
        print("%s: %d rules, %d failed%s%s" % (self.name, self.count, len(self.failed),
                                               (": " + " ".join(self.failed)) if self.failed else "",
                                               ", %d unmet (recorded in UNMET.md)" % self.n_unmet if self.n_unmet else ""))
        return 1 if self.failed else 0


def die(msg):
    print("ERROR " + msg)
    sys.exit(2)


_LAYERS = None


def layer(name):
    """(gds layer, datatype) of a kit layer name such as 'li1.drawing', from the kit's .lyp."""
    global _LAYERS
    if _LAYERS is None:
        path = os.path.join(rules.kit(), "libs.tech", "klayout", "tech", rules.r("kit") + ".lyp")
        _LAYERS = {}
        with open(path) as f:
            for m in re.finditer(r"<name>([\w.]+) - (\d+)/(\d+)</name>", f.read()):
                _LAYERS.setdefault(m.group(1), []).append((int(m.group(2)), int(m.group(3))))
    if name not in _LAYERS:
        die("kit layer properties have no layer '%s'" % name)
    return _LAYERS[name][0]


def all_layers(name):
    layer(name)
    return _LAYERS[name]


def um(v):
    """um -> database units (1 nm)."""
    return int(round(v * 1000))


def fmt(dbu):
    return "%.3f" % (dbu / 1000.0)


def load_cell(path, cell):
    """A private flat copy of 'cell' from a GDS file (dbu 1 nm): (layout, top cell)."""
    if not os.path.isfile(path):
        die("no GDS file %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:             # empty, cut or not a layout: unusable, never a verdict
        die("unreadable GDS %s: %s" % (path, str(e).split(" in Layout.read")[0]))
    if not ly.has_cell(cell):
        die("%s has no cell %s" % (path, cell))
    if abs(ly.dbu - 0.001) > 1e-9:
        die("%s: database unit %g, expected 0.001" % (path, ly.dbu))
    top = ly.cell(cell)
    top.flatten(True)
    return ly, top


def region(ly, top, name_or_ld, merged=True):
    ld = layer(name_or_ld) if isinstance(name_or_ld, str) else tuple(name_or_ld)
    li = ly.find_layer(*ld)
    r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    if merged:
        r.merge()
    return r


def texts(ly, top, names):
    """[(string, Point, layer name)] of the text objects on the given kit layers."""
    out = []
    for n in names:
        li = ly.find_layer(*layer(n))
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y), n))
            it.next()
    return out


def frame(ly, top):
    """Cell frame (Box) from the place-and-route boundary, or None."""
    for n in ["prBoundary.boundary", "boundary"]:
        for ld in all_layers(n):
            r = region(ly, top, ld)
            if not r.is_empty():
                return r.bbox(), "%d/%d" % ld
    return None, None


class Nets:
    """Connectivity of li1, met1 and the devices' terminals (poly, source/drain diffusion)."""
    COND = ["poly.drawing", "li1.drawing", "met1.drawing"]

    def __init__(self, ly, top):
        self.l2n = l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        mk = lambda n: l2n.make_layer(ly.layer(*layer(n)), n)
        self.L = {n: mk(n) for n in self.COND + ["diff.drawing", "licon1.drawing", "mcon.drawing"]}
        L = self.L
        sd = L["diff.drawing"] - L["poly.drawing"]
        l2n.register(sd, "sd")
        for a, b in [("poly.drawing", "licon1.drawing"), ("licon1.drawing", "li1.drawing"),
                     ("li1.drawing", "mcon.drawing"), ("mcon.drawing", "met1.drawing")]:
            l2n.connect(L[a]), l2n.connect(L[b]), l2n.connect(L[a], L[b])
        l2n.connect(sd), l2n.connect(sd, L["licon1.drawing"])
        self.textlayers = {}
        for cond, lbls in [("li1.drawing", ["li1.label", "li1.pin"]), ("met1.drawing", ["met1.label", "met1.pin"])]:
            for n in lbls:
                t = l2n.make_text_layer(ly.layer(*layer(n)), n)
                l2n.connect(L[cond], t)
                self.textlayers[n] = cond
        l2n.extract_netlist()
        # label strings of every net (by cluster id); labels off any shape are listed apart
        self.labels, self.loose = {}, []
        self.all_texts = texts(ly, top, list(self.textlayers))
        for s, p, n in self.all_texts:
            net = self.probe(self.textlayers[n], p)
            if net is None:
                self.loose.append((s, p, n))
            else:
                self.labels.setdefault(net.cluster_id, set()).add(s)

    def probe(self, cond, point):
        return self.l2n.probe_net(self.L[cond], point)

    def names(self, net):
        return sorted(self.labels.get(net.cluster_id, ())) if net is not None else []

    def shapes(self, net, cond):
        r = self.l2n.shapes_of_net(net, self.L[cond], True)
        r.merge()
        return r

    def nets_named(self, name, cond=None):
        """Nets that carry a label 'name': on 'cond''s label layers only, or (cond None) on any."""
        out = {}
        for s, p, n in self.all_texts:
            if s == name and cond in (None, self.textlayers[n]):
                net = self.probe(self.textlayers[n], p)
                if net is not None:
                    out[net.cluster_id] = net
        return list(out.values())


def schematic_ports(cell):
    """(ports, body nets) of the cell's hand-written schematic: body nets are the 4th
    terminals of its devices, so power = rail nets + body nets and the rest are signals."""
    path = os.path.join(rules.ROOT, "cells", cell, cell + ".spice")
    ports, body, inside = None, set(), False
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt" and w[1] == cell:
                ports, inside = w[2:], True
            elif w[0].lower() == ".ends":
                inside = False
            elif inside and w[0][0] in "Xx" and len(w) > 5:
                body.add(w[4])
    if ports is None:
        die("%s has no .subckt %s" % (path, cell))
    return ports, body


def signal_ports(cell):
    ports, body = schematic_ports(cell)
    rails = set(rules.r("rails")[0::2])
    return [p for p in ports if p not in rails and p not in body], ports


# --- LEF --------------------------------------------------------------------------------

def lef_tokens(text):
    text = re.sub(r"#[^\n]*", "", text)
    return text.replace(";", " ; ").split()


def parse_lef(path):
    """Sites and macros of a LEF file: {'sites': {name: {KEY: [words]}}, 'macros': {name: {
    KEY: [words], 'pins': {name: {KEY: [words], 'shapes': [(layer, kind, [nums])]}},
    'obs': [(layer, kind, [nums])]}}}. Only what the checks read is kept."""
    if not os.path.isfile(path):
        die("no LEF file %s" % path)
    with open(path) as f:
        tok = lef_tokens(f.read())
    lib = {"sites": {}, "macros": {}}
    i, stack = 0, []

    def stmt():
        nonlocal i
        j = i
        while j < len(tok) and tok[j] != ";":
            j += 1
        words, i = tok[i:j], j + 1
        return words

    cur_layer = None
    while i < len(tok):
        t = tok[i]
        top = stack[-1] if stack else None
        if t in ("UNITS", "PROPERTYDEFINITIONS", "SPACING") and top is None:
            j = i + 1
            while j < len(tok) and not (tok[j] == "END" and tok[j + 1] == t):
                j += 1
            i = j + 2
        elif t == "MACRO" and top is None:
            m = {"pins": {}, "obs": [], "name": tok[i + 1]}
            lib["macros"][tok[i + 1]] = m
            stack.append(("MACRO", m))
            i += 2
        elif t == "SITE" and top is None:
            s = {"name": tok[i + 1]}
            lib["sites"][tok[i + 1]] = s
            stack.append(("SITE", s))
            i += 2
        elif t == "PIN" and top and top[0] == "MACRO":
            p = {"shapes": [], "name": tok[i + 1]}
            top[1]["pins"][tok[i + 1]] = p
            stack.append(("PIN", p))
            i += 2
        elif t == "PORT" and top and top[0] == "PIN":
            stack.append(("PORT", top[1]["shapes"]))
            cur_layer, i = None, i + 1
        elif t == "OBS" and top and top[0] == "MACRO":
            stack.append(("OBS", top[1]["obs"]))
            cur_layer, i = None, i + 1
        elif t == "END":
            if top is None:
                i += 2 if i + 1 < len(tok) else 1
            elif top[0] in ("PORT", "OBS"):
                stack.pop()
                i += 1
            else:
                stack.pop()
                i += 2
        elif top and top[0] in ("PORT", "OBS"):
            words = stmt()
            if words and words[0] == "LAYER":
                cur_layer = words[1]
            elif words and words[0] in ("RECT", "POLYGON"):
                nums = [w for w in words[1:] if w != "MASK"]
                if words[1:2] == ["MASK"]:
                    nums = nums[1:]
                top[1].append((cur_layer, words[0], [float(x) for x in nums]))
        else:
            words = stmt()
            if top is not None and words:
                top[1][words[0]] = words[1:]
    return lib


def lef_shape_region(kind, nums):
    if kind == "RECT":
        x0, y0, x1, y1 = (um(v) for v in nums)
        return db.Region(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    pts = [db.Point(um(nums[k]), um(nums[k + 1])) for k in range(0, len(nums) - 1, 2)]
    return db.Region(db.Polygon(pts))
