#!/usr/bin/env python3
"""og_sdfso_4 against the kit's sky130_fd_sc_hd__sdfxtp_4: the comparison report and its
rows of UNMET.md.  Run with $PYTHON_EXE (KLayout's Python module reads the GDS).

usage: report.py write            rewrite reports/og_sdfso_4_vs_sdfxtp_4.md and this report's
                                  rows of UNMET.md (other rows are kept as they are)
       report.py check [--report FILE] [--unmet FILE]
                                  exit 1 unless FILE(s) hold exactly what 'write' would write
options: --gds OURS.gds --libdir DIR (ours: lib/ogle__<corner>.lib)

Every figure comes from a file: the two Liberty files (tables interpolated bilinearly at the
stated slew and load), the two GDS files (boundary and met1), the kit's tech LEF (met1 width).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "checks", "crosscheck"))
sys.path.insert(0, os.path.join(ROOT, "common"))
import entries as E     # noqa: E402
import liberty as L     # noqa: E402
import rules            # noqa: E402
import unmet            # noqa: E402

OURS, KIT_CELL = "og_sdfso_4", "sky130_fd_sc_hd__sdfxtp_4"
REPORT = "reports/og_sdfso_4_vs_sdfxtp_4.md"
# the two input conditions of the comparison: (input transition ns, output load pF)
CONDITIONS = [(0.05, 0.005), (0.2, 0.05)]
SOURCE = REPORT


# --- geometry ---------------------------------------------------------------------------
def gds_layer(kit, name):
    """GDS layer/datatype of '<name>.drawing' from the kit's KLayout layer properties."""
    with open(os.path.join(kit, "libs.tech", "klayout", "tech", "sky130A.lyp")) as f:
        m = re.search(r"<name>%s\.drawing - (\d+)/(\d+)</name>" % re.escape(name), f.read())
    return int(m.group(1)), int(m.group(2))


def met1_width(kit):
    """Minimum width of met1 from the kit's tech LEF (nominal)."""
    path = os.path.join(kit, "libs.ref", rules.r("hd_lib"), "techlef", "%s__nom.tlef" % rules.r("hd_lib"))
    with open(path) as f:
        text = f.read()
    block = text[text.index("LAYER %s" % rules.r("rail_layer")):]
    return float(re.search(r"\n\s*WIDTH\s+([\d.]+)\s*;", block).group(1))


def geometry(gds, cell, rail_ys, kit, w1):
    """(width, height, met1 area outside the rails, its centre-line estimate) of a cell, in um
    and um2. The boundary is the areaid.standardc shape; a rail is a full-width band rail_width
    high on each rail line."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit("no cell %s in %s" % (cell, gds))
    dbu = ly.dbu
    sl = rules.r("stdcell_layer")
    bi = ly.find_layer(int(sl[0]), int(sl[1]))
    box = db.Region(top.begin_shapes_rec(bi)).bbox().to_dtype(dbu)
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(*gds_layer(kit, rules.r("rail_layer")))))
    m1.merge()
    half = rules.r("rail_width") / 2
    rails = db.Region()
    for y in rail_ys:
        rails.insert(db.DBox(box.left - 1, y - half, box.right + 1, y + half).to_itype(dbu))
    inner = (m1 - rails) & db.Region(box.to_itype(dbu))
    inner.merge()
    return box.width(), box.height(), inner.area() * dbu * dbu, centre_line(inner, dbu)


# --- Liberty figures --------------------------------------------------------------------
def _timing(cell, pin, ttype, table):
    found = [t for t in cell.group("pin", pin).groups("timing")
             if L.unquote(t.attr("timing_type") or "") == ttype
             and L.unquote(t.attr("related_pin") or "") == "CLK" and t.groups(table)]
    if len(found) != 1:
        raise SystemExit("%s: %d %s timing groups with %s on pin %s" % (cell.name, len(found), ttype, table, pin))
    return found[0].group(table)


def _at(lib, group, vals):
    """Bilinear value of a table at {variable: x} (extrapolated beyond the ends)."""
    t = L.Table(group, lib)
    return t.interp(*[vals[L.unquote(v)] for v in t.var])


def lib_figures(path, cell_name):
    lib, cell = L.read_cell(path, cell_name)
    u = E.units(lib)
    ns, pf = u["time"] / 1e-9, u["cap"] / 1e-12
    out = {"area": float(cell.attr("area"))}
    for s, c in CONDITIONS:
        x = {"input_net_transition": s / ns, "total_output_net_capacitance": c / pf}
        for edge in ("rise", "fall"):
            out[("clkq", edge, s, c)] = _at(lib, _timing(cell, "Q", "rising_edge", "cell_" + edge), x) * ns
            y = {"related_pin_transition": s / ns, "constrained_pin_transition": s / ns}
            out[("setup", edge, s, c)] = _at(lib, _timing(cell, "D", "setup_rising", edge + "_constraint"), y) * ns
        # the clock pin's own internal power (no related pin): energy of one rise and one fall
        groups = [g for g in cell.group("pin", "CLK").groups("internal_power") if g.attr("related_pin") is None]
        e = []
        for g in groups:
            e.append(sum(_at(lib, g.group(k), {"input_transition_time": s / ns}) for k in ("rise_power", "fall_power")))
        out[("clk_energy", s)] = sum(e) / len(e) * u["energy"] / 1e-15
    lk = [float(g.attr("value")) for g in cell.groups("leakage_power") if g.attr("when") is not None]
    out["leakage"] = (sum(lk) / len(lk) if lk else float(cell.attr("cell_leakage_power"))) * u["leak"] / 1e-9
    out["leakage_how"] = "mean of %d when-states" % len(lk) if lk else "cell_leakage_power"
    return out


# --- the report -----------------------------------------------------------------------------
class Row:
    def __init__(self, figure, corner, cond, unit, ours, kit, dec, detail=""):
        self.figure, self.corner, self.cond, self.unit = figure, corner, cond, unit
        self.ours, self.kit, self.dec, self.detail = ours, kit, dec, detail

    def o(self):
        return "%.*f" % (self.dec, self.ours)

    def k(self):
        return "%.*f" % (self.dec, self.kit)

    def worse(self):                    # compared as shown, so float noise never decides
        return float(self.o()) > float(self.k())

    def label(self):
        return ", ".join(x for x in (self.figure, self.corner, self.cond) if x)


def centre_line(region, dbu):
    """Centre-line estimate for straight straps: the long side of each shape's bounding box."""
    return sum(max(p.bbox().width(), p.bbox().height()) * dbu for p in region.each())


def build(gds_ours, libdir):
    kit = rules.kit()
    hd = rules.r("hd_lib")
    kit_gds = os.path.join(kit, "libs.ref", hd, "gds", hd + ".gds")
    w1 = met1_width(kit)
    rail_ours = [float(x) for x in rules.r("rails")[1::2]]
    rail_kit = [0.0, float(rules.r("row_height"))]
    ow, oh, oa, ocl = geometry(gds_ours, OURS, rail_ours, kit, w1)
    kw, kh, ka, kcl = geometry(kit_gds, KIT_CELL, rail_kit, kit, w1)
    rows = [Row("area", "", "", "um2", ow * oh, kw * kh, 2, "%.2f x %.2f um vs %.2f x %.2f um" % (ow, oh, kw, kh)),
            Row("internal met1 length", "", "", "um", oa / w1, ka / w1, 2,
                "met1 area %.4f vs %.4f um2" % (oa, ka))]
    notes = ["A centre-line estimate of the same met1 (the long side of each merged shape's bounding "
             "box, right for straight straps): og_sdfso_4 %.2f um, sdfxtp_4 %.2f um." % (ocl, kcl)]
    leak = {}
    for corner in rules.CORNERS:
        c = rules.CORNERS[corner]
        ours = lib_figures(os.path.join(libdir, "ogle__%s.lib" % corner), OURS)
        kitl = lib_figures(os.path.join(kit, "libs.ref", hd, "lib", c["hd_liberty"]), KIT_CELL)
        for s, ld in CONDITIONS:
            for edge in ("rise", "fall"):
                rows.append(Row("CLK->Q %s" % edge, corner, "%g ns, %g pF" % (s, ld), "ns",
                                ours[("clkq", edge, s, ld)], kitl[("clkq", edge, s, ld)], 4))
        for s, ld in CONDITIONS:
            for edge in ("rise", "fall"):
                rows.append(Row("D setup %s" % edge, corner, "%g ns" % s, "ns",
                                ours[("setup", edge, s, ld)], kitl[("setup", edge, s, ld)], 4))
        for s, ld in CONDITIONS:
            rows.append(Row("clock pin energy per cycle", corner, "%g ns" % s, "fJ",
                            ours[("clk_energy", s)], kitl[("clk_energy", s)], 2))
        rows.append(Row("leakage", corner, "", "nW", ours["leakage"], kitl["leakage"], 4,
                        "og_sdfso_4: %s; sdfxtp_4: %s" % (ours["leakage_how"], kitl["leakage_how"])))
        notes.append("%s: Liberty area attribute og_sdfso_4 %.4f um2, sdfxtp_4 %.4f um2."
                      % (corner, ours["area"], kitl["area"]))
        leak[corner] = (ours["leakage"], kitl["leakage"])
    lo, hi = sorted(leak, key=lambda k: leak[k][1])[0], sorted(leak, key=lambda k: leak[k][1])[-1]
    if lo != hi:
        notes.append("Leakage %s over %s: og_sdfso_4 x%.3g, sdfxtp_4 x%.3g: the two Liberty files "
                     "scale very differently with the corner, so the leakage comparison says more about "
                     "how each was characterised than about the cells."
                     % (hi, lo, leak[hi][0] / leak[lo][0], leak[hi][1] / leak[lo][1]))
    return rows, notes, w1


def render(rows, notes, w1):
    lines = ["# og_sdfso_4 against sky130_fd_sc_hd__sdfxtp_4", "",
             "Generated by `checks/report/report.py write`; a stage-2 test checks that this file and the",
             "rows of UNMET.md that name it are exactly what the script writes. Do not edit by hand.", "",
             "## Sources and definitions", "",
             "- og_sdfso_4: `lib/ogle__<corner>.lib` and `build/cells/og_sdfso_4/og_sdfso_4.gds`.",
             "- sdfxtp_4: the kit's `libs.ref/sky130_fd_sc_hd/lib/` file named by `hd_liberty` in corners.rules, "
             "and `libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`.",
             "- Area: width x height of each cell's areaid.standardc shape (GDS %s)."
             % "/".join(str(x) for x in rules.r("stdcell_layer")),
             "- Internal met1 length: met1 drawing area inside the cell boundary and outside the power rails "
             "(a band %g um high centred on each rail line: 0, 2.72 and 5.44 um for og_sdfso_4, 0 and "
             "2.72 um for sdfxtp_4), divided by the met1 width %.2f um of the kit's tech LEF. An area "
             "measure, not a centre line (see Notes)." % (rules.r("rail_width"), w1),
             "- CLK->Q: cell_rise and cell_fall of Q related to CLK, interpolated bilinearly in each Liberty "
             "table at (CLK transition, Q load); the condition gives both.",
             "- D setup: setup_rising rise and fall constraints of D, interpolated at the same transition on "
             "CLK and on D (the load does not enter).",
             "- Clock pin energy per cycle: rise_power + fall_power of the CLK pin's own internal_power "
             "(no related pin: the energy of a clock cycle in which Q does not change; the mean where a "
             "Liberty has several when-groups), interpolated at the CLK transition. From the Liberty "
             "files, not from a new simulation.",
             "- Leakage: mean of the leakage_power values over the when-states (cell_leakage_power where a "
             "Liberty has no states).",
             "- Worse means larger, for every figure; each figure worse than the kit's (as shown, rounded) "
             "is a row of UNMET.md.", "",
             "## Figures", "",
             "| figure | corner | condition | og_sdfso_4 | sdfxtp_4 | unit | og / kit | verdict | detail |",
             "| --- | --- | --- | ---: | ---: | --- | ---: | --- | --- |"]
    worse = []
    for r in rows:
        ratio = "%.2f" % (r.ours / r.kit) if r.kit > 0 and r.ours > 0 else "-"
        lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            r.figure, r.corner or "-", r.cond or "-", r.o(), r.k(), r.unit, ratio,
            "worse" if r.worse() else "met", r.detail))
        if r.worse():
            worse.append("| og_sdfso_4 vs sdfxtp_4: %s | <= %s %s (sdfxtp_4) | %s %s | %s |"
                         % (r.label(), r.k(), r.unit, r.o(), r.unit, SOURCE))
    lines += ["", "## Notes", ""] + ["- " + n for n in notes]
    lines += ["", "## Rows written to UNMET.md", ""] + (worse if worse else ["None."])
    return "\n".join(lines) + "\n", worse


def unmet_text(old, rows):
    """UNMET.md with this report's rows replaced by 'rows' and every other line kept."""
    keep = [l for l in old.rstrip("\n").split("\n") if not (l.startswith("|") and l.rstrip().endswith("| %s |" % SOURCE))]
    return "\n".join(unmet.place(keep, rows)) + "\n"


def main():
    args = sys.argv[1:]
    opt = lambda k, d: args[args.index(k) + 1] if k in args else d
    gds = opt("--gds", os.path.join(os.environ.get("OG_BUILD", os.path.join(ROOT, "build")),
                                    "cells", OURS, OURS + ".gds"))
    libdir = opt("--libdir", os.path.join(ROOT, "lib"))
    rep_path = opt("--report", os.path.join(ROOT, REPORT))
    unmet_path = opt("--unmet", os.path.join(ROOT, "UNMET.md"))
    try:
        rows, notes, w1 = build(gds, libdir)
    except (OSError, KeyError, ValueError, RuntimeError) as e:   # unusable input, never a verdict
        print("report.py: unusable input: %s" % (str(e).strip("\"'")))
        sys.exit(2)
    text, worse = render(rows, notes, w1)
    with open(unmet_path) as f:
        old_unmet = f.read()
    new_unmet = unmet_text(old_unmet, worse)
    if args and args[0] == "write":
        with open(rep_path, "w") as f:
            f.write(text)
        with open(unmet_path, "w") as f:
            f.write(new_unmet)
        print("wrote %s and %d UNMET rows" % (rep_path, len(worse)))
        return
    bad = 0
    try:
        with open(rep_path) as f:
            have = f.read()
    except OSError:
        have = ""
    if have != text:
        bad += 1
        print("report differs from what the script writes: %s" % rep_path)
        import difflib
        sys.stdout.writelines(list(difflib.unified_diff(have.splitlines(True), text.splitlines(True),
                                                        "committed", "regenerated"))[:40])
    mine = [l for l in old_unmet.split("\n") if l.startswith("|") and l.rstrip().endswith("| %s |" % SOURCE)]
    if mine != worse:
        bad += 1
        print("UNMET.md rows of this report differ:\n  have %s\n  want %s" % (mine, worse))
    print("report: %d figures, %d worse than the kit; %s" % (len(rows), len(worse), "OK" if not bad else "MISMATCH"))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
