#!/usr/bin/env python3
"""Re-simulate og_sdfso_4 at the index points of a Liberty and write measured.json.

usage: measure.py CORNER NETLIST LIBERTY OUT.json [--sub] [--quick]
  --sub    Q <- CLK at the first, middle and last index of each axis (3x3) instead of all
           (development only: the make target and the tests take every point at every corner)

The Liberty only tells which points to simulate (its table indices, thresholds and units);
every number in OUT.json comes from this bench. compare.py then reads any Liberty at those
points. What is simulated (one ngspice session, one core; about 40 CPU-s a corner, the sections'
seconds, CPU seconds and runs are written to OUT.json):
  Q  <- CLK  every point of cell_rise, cell_fall, rise_transition, fall_transition, and the
             event energy at every point of Q's internal_power (--sub: 3x3 of them)
  SO <- CLK  the four tables at their middle point
  D  setup and hold, rise and fall constraints, at the middle point (10% push-out)
  CLK min pulse width high and low at the smallest clock transition
  CLK internal power (Q quiet) at every slew; pin capacitance of CLK, D, SE, SI (max over
  the states of the other inputs); leakage of every when-state and the cell mean.
"""
import itertools
import json
import os
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "..", "common"))
import bench                    # noqa: E402
import entries as E             # noqa: E402
import liberty as L             # noqa: E402
import rules                    # noqa: E402

CELL = "og_sdfso_4"
# Tolerances (see README.md next to this file for why).
TOL = {"time": (0.05, 2e-12), "cap": (0.10, 0.05e-15), "energy": (0.10, 0.5e-15), "leak": (0.10, 0.1e-12)}
PUSH_OUT = 0.10
CAP_SLEW = 0.1e-9


def main():
    corner, netlist, libpath, out = sys.argv[1:5]
    quick = "--quick" in sys.argv
    sub = "--sub" in sys.argv
    t_start = time.time()
    kit = rules.kit()
    cor = rules.CORNERS[corner]
    lib = L.read(libpath)
    cell = E.cell_of(lib, CELL)
    u = E.units(lib)
    th = bench.Thresholds(lib)
    vdd = float(cor["vdd"])
    work = os.path.join(os.path.dirname(os.path.abspath(out)), "spice")
    sp = bench.Spice(work, kit, cor["section"], vdd, float(cor["temp"]), netlist)
    bc = bench.Cell(sp, th, vdd)
    checks = []
    sections = {}
    own_cpu = lambda: sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    cpu = lambda: own_cpu() + sp.cpu()         # this process and its ngspice
    lap = [time.time(), bc.runs, cpu()]

    def section(name):
        c = cpu()
        sections[name] = {"seconds": round(time.time() - lap[0], 1), "runs": bc.runs - lap[1],
                          "cpu_seconds": round(c - lap[2], 1)}
        lap[:] = [time.time(), bc.runs, c]

    def add(name, kind, loc, si_value, extra_abs=0.0):
        rel, ab = TOL[kind]
        checks.append({"name": name, "kind": kind, "loc": loc, "measured": si_value / u[kind],
                       "tol_rel": rel, "tol_abs": (ab + extra_abs) / u[kind]})

    def missing(what, err):
        """An entry the Liberty lacks: a figure that compare.py reports as FAIL."""
        checks.append({"name": "%s (missing)" % what, "kind": "time", "loc": {"missing": str(err)},
                       "measured": 0.0, "tol_rel": 0.0, "tol_abs": 0.0})
        print("missing in the Liberty: %s: %s" % (what, err))

    def idx(loc):
        return E.table_index(lib, cell, loc)

    def A(loc, **vals):
        return E.at(lib, cell, loc, **vals)

    mid = lambda xs: xs[len(xs) // 2]
    T = lambda v: v * u["time"]                 # Liberty units to SI
    C = lambda v: v * u["cap"]

    # --- clock to Q and SO --------------------------------------------------------------
    qarc = {"pin": "Q", "related": "CLK", "timing_type": "rising_edge"}
    soarc = {"pin": "SO", "related": "CLK", "timing_type": "rising_edge"}
    qpow = {"pin": "Q", "related": "CLK", "state": {"CLK": 1, "D": 1, "SE": 0, "SI": 0, "Q": 1}}
    sopow = {"pin": "SO", "related": "CLK", "state": qpow["state"]}
    clkpow = {"pin": "CLK", "related": None, "state": {"CLK": 0, "D": 0, "SE": 0, "SI": 0, "Q": 0}}
    q_load_min = min(idx(dict(qarc, table="cell_rise"))["load"])    # without it, nothing to do
    try:
        so_idx = idx(dict(soarc, table="cell_rise"))
        so_load = min(so_idx["load"])
    except KeyError as e:
        so_idx, so_load = None, q_load_min
        missing("SO<-CLK cell_rise", e)
    has_sopow = _has(lib, cell, dict(sopow, power="rise_power"))
    pts = set()
    tabs = []
    for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        try:
            ix = idx(dict(qarc, table=tab))
            pts |= set(itertools.product(ix["tr"], ix["load"]))
            tabs.append(tab)
        except KeyError as e:
            missing("Q<-CLK " + tab, e)
    try:
        pix = idx(dict(qpow, power="rise_power"))
        ppts = set(itertools.product(pix["tr"], pix["load"]))
    except KeyError as e:
        ppts = set()
        missing("Q internal_power", e)
    # the power table's index values are the delay table's written with other digits: one
    # simulation serves both (same within 1e-5)
    same = lambda a, b: abs(a - b) <= 1e-5 * abs(a) + 1e-15
    snap = lambda x, xs: next((y for y in xs if same(x, y)), x)
    dtr, dld = {p[0] for p in pts}, {p[1] for p in pts}
    sim_of = {p: (snap(p[0], dtr), snap(p[1], dld)) for p in ppts}
    pts |= set(sim_of.values())
    if sub:                                     # first, middle and last of each index
        pick = lambda xs: {xs[0], xs[len(xs) // 2], xs[-1]}
        pts = set(itertools.product(pick(sorted(dtr)), pick(sorted(dld))))
        ppts = {p for p in ppts if sim_of[p] in pts}
    if quick:                                   # development only: a corner and the middle
        pts = {min(pts), max(pts), sorted(pts)[len(pts) // 2]}
        ppts = {p for p in ppts if sim_of[p] in pts}
    arcs = {}
    for s, c in sorted(pts):
        arcs[(s, c)] = bc.arc(T(s), C(c), C(so_load))
    names = {"cell_rise": "q_rise_delay", "cell_fall": "q_fall_delay",
             "rise_transition": "q_rise_slew", "fall_transition": "q_fall_slew"}
    for tab in tabs:
        key = names[tab]
        for (s, c), r in sorted(arcs.items()):
            add("Q<-CLK %s (%g, %g)" % (tab, s, c), "time", A(dict(qarc, table=tab), tr=s, load=c), r[key])

    section("clock to Q")
    # the clock pin alone, at every slew of its power table
    try:
        cix = idx(dict(clkpow, power="rise_power"))
    except KeyError as e:
        cix = {"tr": []}
        missing("CLK internal_power", e)
    clk_runs = {}
    for s in cix["tr"]:
        clk_runs[s] = bc.clock_only(T(s))
    for s in cix["tr"]:
        for edge in ("rise", "fall"):
            add("CLK internal %s_power (%g)" % (edge, s), "energy",
                A(dict(clkpow, power="%s_power" % edge), tr=s), clk_runs[s]["energy_" + edge])

    # event energy: CLK pin + Q arc + SO arc as a timing tool adds them, against the supply
    # energy less the load energy (half C V^2 each edge; the other split, C V^2 on the rising
    # edge only, is within the extra tolerance of the single-edge checks)
    half = lambda c: 0.5 * c * vdd * vdd
    for (s, c) in sorted(ppts) if cix["tr"] else []:
        r = arcs[sim_of[(s, c)]]
        e_load = half(C(c)) + half(C(so_load))
        parts = {}
        for edge in ("rise", "fall"):
            p = [[1.0, A(dict(clkpow, power="rise_power"), tr=s)],
                 [1.0, A(dict(qpow, power="%s_power" % edge), tr=s, load=c)]]
            if has_sopow:
                p.append([1.0, A(dict(sopow, power="%s_power" % edge), tr=s, load=so_load)])
            parts[edge] = p
        # the smallest load: each edge alone; every other load: the two edges together
        if c != min(pp[1] for pp in ppts):
            add("CLK->Q event energy rise+fall (%g, %g)" % (s, c), "energy",
                {"sum": parts["rise"] + parts["fall"]}, r["energy_rise"] + r["energy_fall"] - 2 * e_load)
        else:
            for edge in ("rise", "fall"):
                add("CLK->Q event energy %s (%g, %g)" % (edge, s, c), "energy", {"sum": parts[edge]},
                    r["energy_" + edge] - e_load, extra_abs=e_load)

    # SO at the middle of its tables
    if so_idx:
        s, c = mid(so_idx["tr"]), mid(so_idx["load"])
        r = bc.arc(T(s), C(q_load_min), C(c))
        for tab, key in names.items():
            try:
                add("SO<-CLK %s (%g, %g)" % (tab, s, c), "time", A(dict(soarc, table=tab), tr=s, load=c),
                    r[key.replace("q_", "so_")])
            except KeyError as e:
                missing("SO<-CLK " + tab, e)

    section("clock pin, event energy, SO")
    # --- constraints ----------------------------------------------------------------------
    cons = {}
    for ttype, tab, kind in (("setup_rising", "rise_constraint", "setup_rise"),
                             ("setup_rising", "fall_constraint", "setup_fall"),
                             ("hold_rising", "rise_constraint", "hold_rise"),
                             ("hold_rising", "fall_constraint", "hold_fall")):
        loc = {"pin": "D", "related": "CLK", "timing_type": ttype, "table": tab}
        try:
            ix = idx(loc)
        except KeyError as e:
            missing("D %s %s" % (ttype, tab), e)
            continue
        sck, sd = mid(ix["tr"]), mid(ix["data"])
        v, ref, n = bc.constraint(kind, T(sck), T(sd), C(q_load_min), PUSH_OUT)
        cons[kind] = {"value": v, "ref_delay": ref, "runs": n}
        add("D %s %s (%g, %g)" % (ttype, tab, sck, sd), "time", A(loc, tr=sck, data=sd), v)
    for kind, tab, attr in (("mpw_high", "rise_constraint", "min_pulse_width_high"),
                            ("mpw_low", "fall_constraint", "min_pulse_width_low")):
        loc = {"pin": "CLK", "timing_type": "min_pulse_width", "table": tab}
        if _has(lib, cell, loc):
            ix = idx(loc)
            sck = min(ix.get("tr") or ix["data"])      # the one axis is CLK's transition
            loc = A(loc, tr=sck, data=sck)
        elif cell.group("pin", "CLK").attr(attr) is not None:
            sck, loc = min(cix["tr"] or [min(pts)[0]]), {"pin": "CLK", "attr": attr}
        else:
            missing("CLK %s" % kind, "no min_pulse_width table or %s" % attr)
            continue
        # the pulse must be wide enough to capture a 1 and a 0: the larger of the two
        for want in (1, 0):
            v, ref, n = bc.constraint("%s%d" % (kind, want), T(sck), T(sck), C(q_load_min), PUSH_OUT)
            cons["%s%d" % (kind, want)] = {"value": v, "ref_delay": ref, "runs": n}
        v = max(cons[kind + "1"]["value"], cons[kind + "0"]["value"])
        add("CLK %s (%g)" % (kind, sck), "time", loc, v)

    section("setup, hold, pulse width")
    # --- pin capacitance: full-swing charge / VDD, largest over the other inputs' states ------
    caps = {}
    for pin in bench.PINS_IN:
        others = [p for p in bench.PINS_IN if p != pin]
        rise, fall, both = [], [], []
        for st in itertools.product((0, 1), repeat=3):
            state = dict(zip(others, st))
            if pin == "CLK":
                q = bc.clock_only(CAP_SLEW, state)
            else:
                state[pin] = 0
                q = bc.pin_charge(pin, CAP_SLEW, state)
            rise.append(q["charge_rise"] / vdd)
            fall.append(q["charge_fall"] / vdd)
            both.append((rise[-1] + fall[-1]) / 2)
        caps[pin] = {"rise": rise, "fall": fall}
        for attr, vals in (("rise_capacitance", rise), ("fall_capacitance", fall), ("capacitance", both)):
            if attr != "capacitance" and cell.group("pin", pin).attr(attr) is None:
                continue
            add("%s %s" % (pin, attr), "cap", {"pin": pin, "attr": attr}, max(vals))

    section("pin capacitance")
    # --- leakage (gear integration, gmin far below the leakage, stack nodes settled) -------
    sp.cmd(["option method=gear", "option gmin=1e-18"])
    leak = {}
    pins5 = ("CLK", "D", "SE", "SI", "Q")
    for st in itertools.product((0, 1), repeat=5):
        state = dict(zip(pins5, st))
        leak[st] = bc.leakage(state)[0]
    groups = cell.groups("leakage_power")
    for g in groups:
        w = g.attr("when")
        if w is None:
            continue
        sts = [st for st in leak if L.when_true(w, dict(zip(pins5, st)))]
        if not sts:
            raise SystemExit("leakage condition %s holds in no state" % w)
        add("leakage when %s" % L.unquote(w), "leak", {"leakage": dict(zip(pins5, sts[0]))},
            sum(leak[st] for st in sts) / len(sts))
    if not groups and cell.attr("cell_leakage_power") is None:
        missing("leakage", "no leakage_power and no cell_leakage_power")
    if cell.attr("cell_leakage_power") is not None:
        add("cell_leakage_power (mean of 32 states)", "leak", {"cell_attr": "cell_leakage_power"},
            sum(leak.values()) / len(leak))
    section("leakage")
    sp.close()
    cpu_total = own_cpu() + sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2])

    res = {"corner": corner, "netlist": os.path.abspath(netlist), "liberty": os.path.abspath(libpath),
           "cell": CELL, "runs": bc.runs, "seconds": round(time.time() - t_start, 1),
           "cpu_seconds": round(cpu_total, 1), "sections": sections,
           "settings": {"push_out": PUSH_OUT, "sub_grid": sub, "constraint_load": q_load_min, "so_load": so_load,
                        "cap_slew_s": CAP_SLEW, "tolerances": TOL},
           "constraints_si": cons, "caps_F": caps,
           "leakage_W": {"".join(map(str, k)): v for k, v in leak.items()},
           "checks": checks}
    with open(out, "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    print("%s: %d checks from %d runs in %.0f s (%.0f CPU-s)" % (corner, len(checks), bc.runs,
                                                              time.time() - t_start, cpu_total))


def _has(lib, cell, loc):
    try:
        E.table_group(cell, loc)
        return True
    except KeyError:
        return False


if __name__ == "__main__":
    main()
