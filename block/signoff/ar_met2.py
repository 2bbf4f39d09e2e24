"""Met2 net area ratios AR_met2_A and AR_met2_B of a layout, per routed net.

Definitions: SKY130 Process Design Rules, Layers Reference, Table C3, rows AR_met2_A,
AR_met2_B, met2GroundOrFloat, met2GroundOrFloatVia and P+_tap, quoted (copy of the table:
tests/fixtures/sky130_design_rules_table_c3.txt; test 24 holds the constants below to it):
  AR_met2_A  Net Area Ratio of met2 not connected to via and of via2 >=0.05
             [Equation: (AREA(via2))/(2 * AREA(met2NotConnVia) + PERIMETER(met2NotConnVia) * 0.35)]
  AR_met2_B  Net Area Ratio of met2GroundOrFloat, via, and via2 <=0.032
             [Equation: (AREA(via2))/(2 * AREA(met2GroundOrFloatVia) + PERIMETER(met2GroundOrFloatVia) * 0.35)]
  met2GroundOrFloat     met2 connected to ptap or met2 not connected to difftap
  met2GroundOrFloatVia  met2GroundOrFloat interacting with via2 >2
  P+_tap = Tap NOT Nwell (the ptap)

How they are read here (the table gives no more):
- Connectivity is that of the wafer when via2 is etched: diff/tap, poly, licon1, li1, mcon, met1,
  via, met2; nothing above met2 exists yet. Source/drain diffusion is diff NOT poly.
- met2NotConnVia: merged met2 polygons that touch no via (via1).
- met2GroundOrFloatVia: merged met2 polygons that touch more than 2 via2 shapes, of a met2-level
  net that reaches a ptap or reaches no diff/tap at all.
- AREA(via2): via2 shapes on those polygons. A net's ratio sums numerator and denominator over
  its polygons of the class; a net with no polygon of a class has no ratio for it.
- Routed nets are named by the DEF net name that merge_gds.py puts on routed wires (GDS
  property 1); met2 polygons with no named shape are reported under "(unnamed)".
usage: $PYTHON_EXE ar_met2.py LAYOUT.gds OUT.tsv   (prints a summary; writes one row a net)
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "common"))
import rules  # noqa: E402
import kitlayers  # noqa: E402

NET_PROP = 1
# constants of the equations and the thresholds quoted in the rows above
SIDE_FACTOR = 0.35
THRESH_A = 0.05   # AR_met2_A: ratio >= 0.05
THRESH_B = 0.032  # AR_met2_B: ratio <= 0.032
B_MIN_VIA2 = 3    # "interacting with via2 >2"


def inside_point(poly):
    """A point inside a rectilinear polygon (a corner nudged inwards)."""
    c = poly.bbox().center()
    if poly.inside(c):
        return c
    for p in poly.each_point_hull():
        for dx in (1, -1):
            for dy in (1, -1):
                q = db.Point(p.x + dx, p.y + dy)
                if poly.inside(q):
                    return q
    raise ValueError("no inside point for %s" % poly)


def ratio_terms(m2, v2):
    """(AREA(via2), 2*AREA(met2) + PERIMETER(met2)*0.35) in um^2, of merged met2 m2 and via2 v2."""
    dbu = ar_dbu
    return (v2.area() * dbu * dbu,
            2 * m2.area() * dbu * dbu + m2.perimeter() * dbu * SIDE_FACTOR)


def analyse(path):
    global ar_dbu
    kit = rules.kit()
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.exit("ar_met2: %d top cells in %s" % (len(tops), path))
    top = tops[0]
    ar_dbu = ly.dbu

    def idx(name):
        return ly.layer(*kitlayers.layer(kit, name))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    L = {n: l2n.make_polygon_layer(idx(n), n) for n in
         ("diff", "tap", "nwell", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2")}
    L["sd"] = L["diff"] - L["poly"]
    L["ptap"] = L["tap"] - L["nwell"]
    L["ntap"] = L["tap"] & L["nwell"]
    for n in ("sd", "ptap", "ntap"):
        l2n.register(L[n], n)
    pairs = [("sd", "licon1"), ("ptap", "licon1"), ("ntap", "licon1"), ("poly", "licon1"),
             ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
             ("via", "met2"), ("met2", "via2")]
    for n in {n for p in pairs for n in p}:
        l2n.connect(L[n])
    for a, b in pairs:
        l2n.connect(L[a], L[b])
    l2n.extract_netlist()

    # routed net names: probe each named top-level met2 shape
    names = {}
    m2i = idx("met2")
    for s in top.shapes(m2i).each():
        name = s.property(NET_PROP)
        if name is None:
            continue
        net = l2n.probe_net(L["met2"], inside_point(s.polygon))
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(name)

    per_net = {}
    circuit = next(l2n.netlist().each_circuit_top_down())
    for net in circuit.each_net():
        m2 = l2n.shapes_of_net(net, L["met2"], True).merged()
        if m2.is_empty():
            continue
        v1 = l2n.shapes_of_net(net, L["via"], True)
        v2 = l2n.shapes_of_net(net, L["via2"], True).merged()
        ground = not l2n.shapes_of_net(net, L["ptap"], True).is_empty()
        difftap = ground or not (l2n.shapes_of_net(net, L["ntap"], True).is_empty()
                                 and l2n.shapes_of_net(net, L["sd"], True).is_empty())
        nm = names.get(net.cluster_id, {"(unnamed)"})
        label = " ".join(sorted(nm))
        e = per_net.setdefault(label, {"a": [0.0, 0.0], "b": [0.0, 0.0], "class": set()})
        e["class"].add("ground" if ground else ("signal" if difftap else "float"))
        a_m2 = m2.not_interacting(v1)
        if not a_m2.is_empty():
            n_, d_ = ratio_terms(a_m2, v2.interacting(a_m2))
            e["a"][0] += n_
            e["a"][1] += d_
        if ground or not difftap:
            b_m2 = m2.interacting(v2, B_MIN_VIA2)
            if not b_m2.is_empty():
                n_, d_ = ratio_terms(b_m2, v2.interacting(b_m2))
                e["b"][0] += n_
                e["b"][1] += d_
    return top.name, per_net


def ratio(t):
    return t[0] / t[1] if t[1] > 0 else None


def main(gds, tsv):
    name, per_net = analyse(gds)
    rows = []
    for net in sorted(per_net):
        e = per_net[net]
        rows.append((net, "/".join(sorted(e["class"])), ratio(e["a"]), ratio(e["b"])))
    with open(tsv, "w") as f:
        f.write("net\tclass\tAR_met2_A\tAR_met2_B\n")
        for net, cls, a, b in rows:
            f.write("%s\t%s\t%s\t%s\n" % (net, cls, "-" if a is None else "%.6f" % a,
                                          "-" if b is None else "%.6f" % b))
    a_vals = [(r[2], r[0]) for r in rows if r[2] is not None]
    b_vals = [(r[3], r[0]) for r in rows if r[3] is not None]
    print("ar_met2: %s nets_with_met2 %d" % (name, len(rows)))
    if a_vals:
        print("AR_met2_A nets %d max %.6f (%s) min %.6f count_ge_%g %d" % (
            len(a_vals), max(a_vals)[0], max(a_vals)[1], min(a_vals)[0], THRESH_A,
            sum(1 for v, _ in a_vals if v >= THRESH_A)))
    else:
        print("AR_met2_A nets 0")
    if b_vals:
        print("AR_met2_B nets %d min %.6f (%s) max %.6f count_le_%g %d" % (
            len(b_vals), min(b_vals)[0], min(b_vals)[1], max(b_vals)[0], THRESH_B,
            sum(1 for v, _ in b_vals if v <= THRESH_B)))
    else:
        print("AR_met2_B nets 0")


if __name__ == "__main__":
    main(*sys.argv[1:3])
