#!/usr/bin/env python3
"""Make a deliberately wrong (or deliberately right) copy of a Liberty for a test case.

usage: mutate.py CASE MEASURED.json IN.lib OUT.lib
A case file has '#' comments, one 'expect pass' or 'expect fail "NAME"...' line (read by
cases.py: each NAME starts a figure name that must be reported FAIL), and operations:
  none
  scale LOC factor=F          every value of a table, or an attribute, times F
  swap LOC ; LOC              exchange two tables (values and indices) or two attributes
  copy LOC ; LOC              the first overwrites the second (e.g. hold from the other edge)
  edge NAME out|in            one checked figure moved just outside (1.1x) or just inside
                              (0.9x) its tolerance, away from the simulated value
  point NAME factor=F         one checked figure (its single table entry) times F
  minstate PIN ATTR           a pin capacitance set to its smallest value over the states
NAME is the start of a figure name in MEASURED.json (the first such figure is taken).
LOC is key=value words: pin= and then attr=, or timing_type= [related=] table=, or
power= [related=] (an internal_power table), or cell_attr= alone.
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import entries as E     # noqa: E402
import liberty as L     # noqa: E402


def parse_loc(words):
    loc = dict(w.split("=", 1) for w in words)
    return loc


def target(cell, loc):
    """(group, attribute name) for an attribute, or (table group, None)."""
    if "cell_attr" in loc:
        return cell, loc["cell_attr"]
    pin = cell.group("pin", loc["pin"])
    if "attr" in loc:
        return pin, loc["attr"]
    if "power" in loc:
        gs = [g for g in pin.groups("internal_power")
              if L.unquote(g.attr("related_pin") or "") == loc.get("related", "") and g.groups(loc["power"])]
        return gs[0].group(loc["power"]), None
    gs = [t for t in pin.groups("timing")
          if L.unquote(t.attr("timing_type") or "") == loc["timing_type"]
          and (not loc.get("related") or L.unquote(t.attr("related_pin") or "") == loc["related"])
          and t.groups(loc["table"])]
    if len(gs) != 1:
        raise KeyError("%d timing groups for %s" % (len(gs), loc))
    return gs[0].group(loc["table"]), None


def scale(lib, cell, loc, f):
    g, attr = target(cell, loc)
    if attr:
        g.set_attr(attr, "%.10g" % (float(g.attr(attr)) * f))
        return
    t = L.Table(g, lib)
    if len(t.index) == 2:
        t.set_values([[x * f for x in r] for r in t.values])
    else:
        t.set_values([x * f for x in t.values])


def swap(cell, a, b, copy=False):
    ga, aa = target(cell, a)
    gb, ab = target(cell, b)
    if aa or ab:
        va, vb = ga.attr(aa), gb.attr(ab)
        gb.set_attr(ab, va)
        if not copy:
            ga.set_attr(aa, vb)
        return
    ia, ib = ga.items, gb.items
    gb.items = [L.Complex(c.name, list(c.args)) if isinstance(c, L.Complex) else c for c in ia]
    gb.args = list(ga.args)
    if not copy:
        ga.items = ib


def figure(measured, name):
    hits = [c for c in measured["checks"] if c["name"].startswith(name)]
    if not hits:
        raise KeyError("no figure named %r" % name)
    return hits[0]


def edge(lib, cell, measured, name, side):
    c = figure(measured, name)
    m = c["measured"]
    allowed = max(c["tol_rel"] * abs(m), c["tol_abs"])
    target_v = m + (1.1 if side == "out" else 0.9) * allowed
    put(lib, cell, c["loc"], target_v)


def put(lib, cell, loc, target_v):
    if "sum" not in loc:
        E.set_value(lib, cell, loc, target_v)
        return
    # a sum of tables: the output-arc parts take up the change, in proportion to their values,
    # so that the single-edge figures built from the same entries move by the same fraction
    now = sum(k * E.get(lib, cell, p) for k, p in loc["sum"])
    arc = [(k, p) for k, p in loc["sum"] if p.get("related") == "CLK" and p["pin"] != "CLK"]
    vals = [E.get(lib, cell, p) for k, p in arc]
    tot = sum(k * v for (k, p), v in zip(arc, vals))
    for (k, p), v in zip(arc, vals):
        share = k * v / tot if tot and all(x > 0 for x in vals) else 1.0 / len(arc)
        E.set_value(lib, cell, p, v + (target_v - now) * share / k)


def main():
    case, mpath, src, dst = sys.argv[1:5]
    with open(mpath) as f:
        measured = json.load(f)
    lib = L.read(src)
    cell = E.cell_of(lib, measured["cell"])
    with open(case) as f:
        for line in f:
            w = line.split("#", 1)[0].split()
            if not w or w[0] in ("expect", "none"):
                continue
            op, rest = w[0], w[1:]
            if op == "scale":
                scale(lib, cell, parse_loc(rest[:-1]), float(rest[-1].split("=")[1]))
            elif op in ("swap", "copy"):
                k = rest.index(";")
                swap(cell, parse_loc(rest[:k]), parse_loc(rest[k + 1:]), op == "copy")
            elif op == "edge":
                edge(lib, cell, measured, " ".join(rest[:-1]), rest[-1])
            elif op == "point":
                c = figure(measured, " ".join(rest[:-1]))
                f = float(rest[-1].split("=")[1])
                loc = c["loc"]
                if "sum" in loc:
                    loc = loc["sum"][1][1]
                E.set_value(lib, cell, loc, E.get(lib, cell, loc) * f)
            elif op == "minstate":
                pin, attr = rest
                q = measured["caps_F"][pin]
                if attr == "capacitance":
                    v = min((a + b) / 2 for a, b in zip(q["rise"], q["fall"]))
                else:
                    v = min(q[attr.split("_")[0]])
                E.set_value(lib, cell, {"pin": pin, "attr": attr}, v / E.units(lib)["cap"])
            else:
                raise SystemExit("%s: unknown operation %s" % (case, op))
    L.write(lib, dst)


if __name__ == "__main__":
    main()
