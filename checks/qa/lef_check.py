"""LEF check of a library cell: the committed library LEF against the rebuilt one, the template
and the cell's GDS.

Usage: $PYTHON_EXE lef_check.py --lef lef/ogle.lef --built build/lef/ogle.lef --gds CELL.gds
                                --cell NAME --cell-lef build/cells/NAME/NAME.lef
Prints one PASS/FAIL line a rule with the measured value; exit 0 all pass, 1 a rule failed,
2 unusable input.

Rules (ids as printed), all on the committed LEF:
  lef.equal      committed == rebuilt, line by line after normalising numbers and spacing
  lef.macro      the rebuilt library's MACRO == the MACRO of the cell LEF Magic wrote, normalised
                 as lef.equal: magic/lef_lib.tcl copies it, setting each signal pin's DIRECTION
                 from the .mag and keeping only li1 in signal pins' ports, and for og_sdfso_4
                 neither changes a line; so a library LEF edited after Magic (both committed and
                 rebuilt, which lef.equal cannot see) fails here. A cell whose signal pins have
                 ports off li1 will fail it too, by lef_lib.tcl's move to OBS, and then this rule
                 must learn that move.
  site           SITE <site>: CLASS CORE, SIZE site_width BY cell_height
  macro.class    CLASS CORE
  macro.site     SITE <site>
  macro.symmetry SYMMETRY X Y
  macro.size     SIZE = the GDS frame (width a whole number of sites, height cell_height),
                 ORIGIN 0 0
  pins.set       the LEF pins are the schematic's ports
  pin.NAME       every PORT shape on li1 or met1 lies inside the GDS shapes of that layer on
                 the net labelled NAME on li1 or met1 (connectivity as in template_check); one
                 on nwell inside the GDS nwell; one on pwell (not drawn in the GDS: the
                 substrate) within the frame's x range and off nwell; a shape on any other
                 layer fails (listed as not checkable); a pin needs a checked shape; signal
                 pins need one on pin_layer
  railpinN       rail N of 'rails' is covered by met1 shapes of its net's PIN
  obs            an OBS with at least one shape
"""
import argparse
import difflib
import os
import re
import sys

import klayout.db as db

import qalib
from qalib import fmt, rules, um


def norm_lines(text):
    out = []
    for ln in re.sub(r"#[^\n]*", "", text).splitlines():
        toks = []
        for t in ln.replace(";", " ; ").split():
            try:
                v = float(t)
                t = ("%.4f" % v).rstrip("0").rstrip(".")
                t = "0" if t in ("-0", "") else t
            except ValueError:
                pass
            toks.append(t)
        if toks:
            out.append(" ".join(toks))
    return out


def macro_text(text, cell):
    m = re.search(r"^\s*MACRO %s\b.*?^\s*END %s\b" % (cell, cell), text, re.S | re.M)
    return m.group(0) if m else None


def compare(rep, rule, a_name, a, b_name, b):
    la, lb = norm_lines(a), norm_lines(b)
    diff = [d for d in difflib.unified_diff(la, lb, lineterm="", n=0) if d[:1] in "+-" and d[:3] not in ("+++", "---")]
    first = ""
    if diff:
        first = "; first: %s" % " / ".join(diff[:2])
    return rep.check(rule, not diff, "%s (%d lines) vs %s (%d lines): %d lines differ after normalising%s"
                     % (a_name, len(la), b_name, len(lb), len(diff), first))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lef", required=True, help="committed library LEF")
    ap.add_argument("--built", required=True, help="rebuilt library LEF")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cell-lef", required=True, help="the cell's own LEF, as Magic wrote it")
    a = ap.parse_args()
    rules.kit()
    rep = qalib.Report("lef_check")
    texts = {}
    for k in ("lef", "built", "cell_lef"):
        p = getattr(a, k)
        if p is None:
            continue
        if not os.path.isfile(p):
            qalib.die("no LEF file %s" % p)
        texts[k] = open(p).read()
        # an empty or cut LEF is unusable input, not a LEF that fails some rules
        if not re.search(r"^\s*END\s+LIBRARY\b", texts[k], re.M):
            qalib.die("LEF %s is empty or cut: no END LIBRARY" % p)
    compare(rep, "lef.equal", a.lef, texts["lef"], a.built, texts["built"])
    ma, mb = macro_text(texts["built"], a.cell), macro_text(texts["cell_lef"], a.cell)
    if ma is None or mb is None:
        rep.check("lef.macro", False, "no MACRO %s in %s" % (a.cell, a.built if ma is None else a.cell_lef))
    else:
        compare(rep, "lef.macro", "MACRO of " + a.built, ma, "MACRO of " + a.cell_lef, mb)

    lib = qalib.parse_lef(a.lef)
    site, sw, H = rules.r("site"), um(rules.r("site_width")), um(rules.r("cell_height"))
    s = lib["sites"].get(site)
    if s is None:
        rep.check("site", False, "no SITE %s in %s (sites: %s)" % (site, a.lef, " ".join(lib["sites"]) or "none"))
    else:
        size = s.get("SIZE", [])
        ok = s.get("CLASS") == ["CORE"] and len(size) == 3 and um(float(size[0])) == sw and \
            um(float(size[2])) == H
        rep.check("site", ok, "SITE %s: CLASS %s, SIZE %s (want CORE, %s BY %s); SYMMETRY %s"
                  % (site, " ".join(s.get("CLASS", ["-"])), " ".join(size) or "-", fmt(sw), fmt(H),
                     " ".join(s.get("SYMMETRY", ["-"]))))
    m = lib["macros"].get(a.cell)
    if m is None:
        rep.check("macro", False, "no MACRO %s in %s" % (a.cell, a.lef))
        return rep.done()
    rep.check("macro.class", m.get("CLASS") == ["CORE"], "CLASS %s" % " ".join(m.get("CLASS", ["-"])))
    rep.check("macro.site", m.get("SITE") == [site], "SITE %s (want %s)" % (" ".join(m.get("SITE", ["-"])), site))
    rep.check("macro.symmetry", sorted(m.get("SYMMETRY", [])) == ["X", "Y"],
              "SYMMETRY %s (want X Y)" % " ".join(m.get("SYMMETRY", ["-"])))

    ly, top = qalib.load_cell(a.gds, a.cell)
    F, _ = qalib.frame(ly, top)
    size, origin = m.get("SIZE", []), m.get("ORIGIN", [])
    try:
        w, h = um(float(size[0])), um(float(size[2]))
        ox, oy = (um(float(v)) for v in origin) if origin else (0, 0)
    except (ValueError, IndexError):
        w = h = ox = oy = None
    ok = w is not None and F is not None and w == F.width() and h == H and w % sw == 0 and ox == 0 and oy == 0
    rep.check("macro.size", ok, "SIZE %s, ORIGIN %s; GDS frame %s x %s, %s sites, cell_height %s"
              % (" ".join(size) or "-", " ".join(origin) or "-", fmt(F.width()) if F else "-",
                 fmt(F.height()) if F else "-", "%.4f" % (w / sw) if w is not None else "-", fmt(H)))

    signals, ports = qalib.signal_ports(a.cell)
    names = list(m["pins"])
    miss, extra = sorted(set(ports) - set(names)), sorted(set(names) - set(ports))
    rep.check("pins.set", not miss and not extra, "LEF pins %s; missing %s; not ports %s"
              % (" ".join(names), " ".join(miss) or "none", " ".join(extra) or "none"))

    nets = qalib.Nets(ly, top)
    pin_layer = rules.r("pin_layer")
    nwell = qalib.region(ly, top, "nwell.drawing")
    for name in names:
        shapes = m["pins"][name]["shapes"]
        named = nets.nets_named(name)
        bad, seen, skipped, nsh = [], set(), set(), 0
        for lay, kind, nums in shapes:
            cond = lay + ".drawing"
            if lay == "nwell":                # a well carries one body net: compare with the well
                own = nwell
            elif lay == "pwell":              # p substrate: anywhere in the cell's columns off nwell
                own = db.Region(db.Box(0, -10 ** 6, F.right if F else 0, 10 ** 6)) - nwell
            elif cond in qalib.Nets.COND and cond != "poly.drawing":
                own = db.Region()
                for net in named:
                    own += nets.shapes(net, cond)
            else:
                skipped.add(lay)
                continue
            nsh += 1
            seen.add(lay)
            r = qalib.lef_shape_region(kind, nums)
            out = r - own
            if not out.is_empty():
                b = out.bbox()
                bad.append("%s %s %s: %.4f um2 outside (%s,%s;%s,%s)%s"
                           % (lay, kind, " ".join("%.3f" % v for v in nums), out.area() / 1e6, fmt(b.left),
                              fmt(b.bottom), fmt(b.right), fmt(b.top), "" if not own.is_empty() else
                              ", no %s shape labelled %s in the GDS" % (lay, name)))
        need = name in signals
        # a shape on a layer this check cannot compare is a failure, not a pass by omission
        ok = nsh > 0 and not bad and not skipped and (not need or pin_layer in seen)
        rep.check("pin." + name, ok, "%d shapes on %s inside the GDS net%s%s%s"
                  % (nsh - len(bad), ",".join(sorted(seen)) or "-", "; " + "; ".join(bad[:3]) if bad else "",
                     "; signal pin without %s shape" % pin_layer if need and pin_layer not in seen else "",
                     "; on layers not checkable: %s" % ",".join(sorted(skipped)) if skipped else ""))
    # each rail of the template is a port of its net, so the router and pdngen see it as such
    rw = um(rules.r("rail_width"))
    rails = rules.r("rails")
    for i, (net, y) in enumerate(zip(rails[0::2], rails[1::2])):
        yc = um(y)
        box = db.Region(db.Box(0, yc - rw // 2, F.right if F else 0, yc + rw // 2))
        got = db.Region()
        for lay, kind, nums in m["pins"].get(net, {"shapes": []})["shapes"]:
            if lay == rules.r("rail_layer"):
                got += qalib.lef_shape_region(kind, nums)
        miss = box - got
        rep.check("railpin%d" % i, miss.is_empty(), "%s rail at y=%s: %.4f um2 of the rail box not covered by "
                  "PIN %s %s shapes" % (net, fmt(yc), miss.area() / 1e6, net, rules.r("rail_layer")))
    obs = m["obs"]
    rep.check("obs", len(obs) > 0, "OBS with %d shapes on %s" % (len(obs), ",".join(sorted({o[0] for o in obs})) or "-"))
    return rep.done()


if __name__ == "__main__":
    sys.exit(main())
