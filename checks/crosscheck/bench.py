"""Independent ngspice bench for og_sdfso_4: stimulus, runs and measurements.

One ngspice process a corner, driven over a pipe: the model library is read once and each
run only alters the sources and loads. Every waveform is written with wrdata and measured
here (crossings, integrals), so the measuring code is plain Python and can be read.
Units inside: seconds, farads, volts, joules, watts.
"""
import math
import os
import re
import subprocess
import numpy as np

PINS_IN = ("CLK", "D", "SE", "SI")
SAVED = "v(clk) v(d) v(se) v(si) v(q) v(so) i(vpwr) i(vpb) i(vclk) i(vd) i(vse) i(vsi)"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# Time steps (README.md, "Run time: steps and run lengths"): ngspice's truncation-error control
# sets the step wherever something moves, at a trtol far below its default of 7, instead of a
# fixed cap of ~2 ps over the whole run; TMAX only bounds the step where nothing moves. Output
# crossings are read on a cubic through the four points around them (linear interpolation
# between these steps is off by up to 0.5 ps in a 30 ps transition). Against runs with the
# step capped at 0.25 ps, delays and transitions at TRTOL are within 0.15 ps (0.25 ps at 0.1).
# The trials of a constraint search only ask whether the delay is pushed out by 10%: at
# TRTOL_SEARCH the boundary is within 0.8 ps (0.12%) of the one found with 2 ps steps.
TRTOL = 0.05
TRTOL_SEARCH = 0.1
TMAX = 200e-12


def model_lines(kit, section, netlist):
    """The deck's model lines. The kit's section of sky130.lib.spice reads every device of the
    kit (4 of the 4.5 CPU-s of an ngspice start go to its BJTs, diodes, resistors, capacitors
    and legacy discrete cells); when every sky130_fd_pr device of the netlist is a subcircuit
    of the section's FET model file, only the section's .param lines, its parameter files and
    its global and FET model files are read (the same definitions: nothing else in the section
    defines those devices). Otherwise the whole section."""
    lib = os.path.join(kit, "libs.tech", "combined", "sky130.lib.spice")
    whole = ".lib %s %s\n" % (lib, section)
    body, inside = [], False
    for line in open(lib):
        w = line.split()
        if w[:2] == [".lib", section]:
            inside = True
        elif inside and w[:1] == [".endl"]:
            break
        elif inside and w:
            body.append(w)
    keep = [" ".join(w) for w in body if w[0] == ".param"]
    inc = [w[1] for w in body if w[0] == ".include" and len(w) == 2]
    wanted = [f for f in inc if re.match(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$", f)]
    if not keep or not any(f.endswith("models_fet.spice") for f in wanted):
        return whole
    path = lambda f: os.path.join(os.path.dirname(lib), f)
    with open(path("continuous/models_fet.spice")) as f:
        fets = set(re.findall(r"^\.subckt\s+(\S+)", f.read(), re.M | re.I))
    with open(netlist) as f:
        used = set(re.findall(r"\b(sky130_fd_pr__\w+)", f.read()))
    if not used or not used <= fets:
        return whole
    return "".join(l + "\n" for l in keep) + "".join(".include %s\n" % path(f) for f in wanted)


class Spice:
    """ngspice -p over a pipe, one deck, many runs."""

    def __init__(self, work, kit, section, vdd, temp, netlist):
        os.makedirs(work, exist_ok=True)
        self.work, self.vdd, self.n = work, vdd, 0
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        deck = os.path.join(work, "xc.cir")
        with open(deck, "w") as f:
            f.write("* og_sdfso_4 cross-check bench\n%s"
                    ".include %s\n.temp %g\n"
                    ".option reltol=1e-4 trtol=1 klu\n"
                    "Vpwr vpwr 0 %g\nVpb vpb 0 %g\nVgnd vgnd 0 0\nVnb vnb 0 0\n"
                    % (model_lines(kit, section, netlist), os.path.abspath(netlist), temp, vdd, vdd))
            for p in PINS_IN:
                f.write("V%s %s 0 pwl(0 0 1 0)\n" % (p.lower(), p.lower()))
            f.write("X1 clk d se si vgnd vnb vpb vpwr q so og_sdfso_4\n"
                    "Cq q 0 1f\nCso so 0 1f\n.save %s\n.end\n" % SAVED)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.p = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "xc.cir"], cwd=work, env=env,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.cmd(["set wr_singlescale", "set wr_vecnames"])

    def cmd(self, lines):
        self.n += 1
        mark = "__xc_done_%d__" % self.n
        self.p.stdin.write("\n".join(lines + ["echo " + mark]) + "\n")
        self.p.stdin.flush()
        out = []
        for line in self.p.stdout:
            if line.strip() == mark:
                return out
            out.append(line)
        raise RuntimeError("ngspice ended:\n" + "".join(out[-30:]))

    def tran(self, waves, cq, cso, tstop, tmax, opts=(), trtol=TRTOL):
        """waves: {pin: [(t, v), ...]}. Returns {vector: array}."""
        lines = list(opts) + ["option trtol=%g" % trtol]
        for p in PINS_IN:
            pts = waves[p]
            lines.append("alter @v%s[pwl] = [ %s ]" % (p.lower(), " ".join("%.6e %.6g" % tv for tv in pts)))
        lines += ["alter cq %.6e" % cq, "alter cso %.6e" % cso,
                  "tran %.4e %.6e 0 %.4e" % (tmax, tstop, tmax)]
        out_file = "w%d.txt" % self.n
        lines.append("wrdata %s %s" % (out_file, SAVED))
        lines.append("destroy all")             # each run is a new plot: free the last one
        log = self.cmd(lines)
        bad = [l for l in log if "rror" in l or "too small" in l or "aborted" in l]
        path = os.path.join(self.work, out_file)
        if bad or not os.path.exists(path):
            raise RuntimeError("ngspice run failed:\n" + "".join(log[-30:]))
        a = np.loadtxt(path, skiprows=1)
        os.remove(path)
        names = ["time", "clk", "d", "se", "si", "q", "so", "ipwr", "ipb", "iclk", "id", "ise", "isi"]
        return {n: a[:, k] for k, n in enumerate(names)}

    def cpu(self):
        """CPU seconds of the ngspice process so far (Linux /proc; 0 where there is none)."""
        try:
            with open("/proc/%d/stat" % self.p.pid) as f:
                w = f.read().rsplit(")", 1)[1].split()
            return (int(w[11]) + int(w[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, ValueError, IndexError):
            return 0.0

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
            self.p.wait(timeout=30)
        except Exception:
            self.p.kill()


# --- waveform measurements --------------------------------------------------------------
def _cubic_root(t, s, i):
    """Where the cubic through the points i-1 .. i+2 of s crosses 0 between t[i] and t[i+1]
    (s[i] and s[i+1] of opposite signs, so the cubic crosses there)."""
    j = np.arange(max(i - 1, 0), min(i + 3, len(t)))
    h = t[i + 1] - t[i]
    c = np.polyfit((t[j] - t[i]) / h, s[j], len(j) - 1)
    a, b, fa = 0.0, 1.0, s[i]
    for _ in range(40):
        m = (a + b) / 2
        fm = np.polyval(c, m)
        if (fm < 0) == (fa < 0):
            a, fa = m, fm
        else:
            b = m
    return t[i] + h * (a + b) / 2


def cross(t, v, level, rising, after=0.0, before=None, smooth=False):
    """First time after 'after' that v crosses level in the given direction (None if never).
    smooth: v is a circuit node (not a piecewise-linear source), read on a cubic."""
    s = v - level
    k = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    for i in k:
        tc = t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])
        if smooth and s[i + 1] != 0:
            tc = _cubic_root(t, s, i)
        if tc >= after and (before is None or tc <= before):
            return tc
        if before is not None and tc > before:
            return None
    return None


def integral(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    y0, y1 = np.interp(t0, t, y), np.interp(t1, t, y)
    tt = np.concatenate(([t0], tt, [t1]))
    yy = np.concatenate(([y0], yy, [y1]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def value_at(t, v, t0):
    return float(np.interp(t0, t, v))


class Unsettled(Exception):
    """An output had not reached its rail when the clock fell."""


class Thresholds:
    """Measurement thresholds of the Liberty being checked (fractions of the supply)."""

    def __init__(self, lib):
        g = lambda n: float(lib.attr(n))
        self.in_r, self.in_f = g("input_threshold_pct_rise") / 100, g("input_threshold_pct_fall") / 100
        self.out_r, self.out_f = g("output_threshold_pct_rise") / 100, g("output_threshold_pct_fall") / 100
        self.lo_r, self.hi_r = g("slew_lower_threshold_pct_rise") / 100, g("slew_upper_threshold_pct_rise") / 100
        self.lo_f, self.hi_f = g("slew_lower_threshold_pct_fall") / 100, g("slew_upper_threshold_pct_fall") / 100
        self.derate = float(lib.attr("slew_derate_from_library", "1"))

    def ramp(self, slew, rising):
        """Full 0-100% time of a linear ramp whose table transition is 'slew'."""
        span = (self.hi_r - self.lo_r) if rising else (self.hi_f - self.lo_f)
        return slew * self.derate / span


class Wave:
    """Piecewise-linear input: events placed by their input-threshold crossing time."""

    def __init__(self, th, vdd, v0):
        self.th, self.vdd, self.pts, self.level = th, vdd, [(0.0, v0 * vdd)], v0

    def to(self, t50, level, slew):
        if level == self.level:
            return self
        rising = level > self.level
        full = self.th.ramp(slew, rising)
        frac = self.th.in_r if rising else self.th.in_f
        # linear ramp from the old to the new level, crossing the input threshold at t50
        t0 = t50 - (frac if rising else 1 - frac) * full
        assert t0 > self.pts[-1][0], "overlapping input events"
        self.pts += [(t0, self.level * self.vdd), (t0 + full, level * self.vdd)]
        self.level = level
        return self


class Cell:
    """Runs on one corner. Times in s, caps in F; results in SI units."""

    def __init__(self, spice, th, vdd):
        self.sp, self.th, self.vdd = spice, th, vdd
        self.runs = 0

    def _run(self, waves, cq, cso, tstop, trtol=TRTOL, marks=()):
        """marks: times at which an integral starts or ends. A steady input gets a PWL corner
        (a breakpoint, its value unchanged) at each, so that ngspice steps on them: integrals
        of a current then cover whole steps (a trapezoidal step conserves the charge, a part of
        one interpolated from a 200 ps step does not: up to 1 fJ in a 0.2 ns window)."""
        self.runs += 1
        if marks:
            steady = next(p for p in ("SE", "SI", "D", "CLK") if len(waves[p]) == 1)
            v = waves[steady][0][1]
            waves = dict(waves)
            waves[steady] = [(0.0, v)] + [(t, v) for t in sorted(set(marks)) if 0 < t < tstop]
        return self.sp.tran(waves, cq, cso, tstop, TMAX, trtol=trtol)

    def _supply_energy(self, r, t0, t1):
        """Energy drawn from VPWR and VPB over [t0, t1]. Leakage (tens of pW, under 1e-4 fJ in
        a window) is not subtracted: a 'quiet' current taken from the waveform would carry the
        tail of the last event and, times a long window, cost more than it saves."""
        p = -(r["ipwr"] + r["ipb"]) * self.vdd
        return integral(r["time"], p, t0, t1)

    def _out_delay(self, r, t_edge, out, rising, before=None):
        th = self.th
        t_o = cross(r["time"], r[out], (th.out_r if rising else th.out_f) * self.vdd, rising, t_edge, before,
                    smooth=True)
        return None if t_o is None else t_o - t_edge

    def _out_slew(self, r, t_from, out, rising):
        th, t, v = self.th, r["time"], r[out]
        lo, hi = (th.lo_r, th.hi_r) if rising else (th.hi_f, th.lo_f)
        a = cross(t, v, lo * self.vdd, rising, t_from, smooth=True)
        b = cross(t, v, hi * self.vdd, rising, a if a else t_from, smooth=True)
        return None if a is None or b is None else (b - a) / th.derate

    def _clk_edge(self, r, t_nom, rising):
        lvl = (self.th.in_r if rising else self.th.in_f) * self.vdd
        return cross(r["time"], r["clk"], lvl, rising, t_nom - 1e-9)

    # -- clock to output: one run gives Q and SO rise (edge 2) and fall (edge 3) ----------
    def arc(self, slew, cq, cso):
        settle = 1.0e-9 + 5 * (20e-12 + (3e-9 * cq + 12e-9 * cso) / 1e-12)
        for k in range(3):              # slow corners and big loads: a longer half period
            try:
                return self._arc(slew, cq, cso, settle * 2 ** k)
            except Unsettled:
                pass
        raise RuntimeError("Q or SO not settled in a half period of %g s" % (settle * 4))

    def _arc(self, slew, cq, cso, settle):
        full = self.th.ramp(slew, True)
        H = max(1.5e-9, full + settle)          # CLK high
        gap = max(2.0e-9, settle)               # D's own event settles before the next edge
        L = full + 0.3e-9 + gap                 # CLK low
        tds = 0.02e-9
        clk, d = Wave(self.th, self.vdd, 0), Wave(self.th, self.vdd, 0)
        other = {p: Wave(self.th, self.vdd, 0) for p in ("SE", "SI")}
        e = [0.3e-9 + full]
        for k in range(3):
            clk.to(e[k], 1, slew).to(e[k] + H, 0, slew)
            # D moves just after the falling clock ramp, 'gap' before the next rising ramp
            d.to(e[k] + H + full / 2 + 0.3e-9, 1 if k == 0 else 0, tds)
            e.append(e[k] + H + L)
        stop = e[2] + H - full / 2              # nothing is read after the last clock fall begins
        win = [(e[k] - full / 2 - 0.05e-9, e[k] + H - full / 2 - 0.05e-9) for k in (1, 2)]
        r = self._run({"CLK": clk.pts, "D": d.pts, "SE": other["SE"].pts, "SI": other["SI"].pts},
                      cq, cso, stop, marks=_window_marks(win))
        res = {}
        for k, rising in ((1, True), (2, False)):
            t_e = self._clk_edge(r, e[k], True)
            t_fall = e[k] + H
            # outputs at their rails before the clock falls: 'full' before its 50% point, or for a
            # slow clock (whose ramp delays the outputs by up to half of it) 0.25 ns before it
            # starts to fall
            t_chk = max(t_fall - full, t_fall - full / 2 - 0.25e-9)
            for out in ("q", "so"):
                dl = self._out_delay(r, t_e, out, rising, t_fall)
                if dl is None:
                    raise RuntimeError("%s did not %s at edge %d" % (out, "rise" if rising else "fall", k + 1))
                res["%s_%s_delay" % (out, "rise" if rising else "fall")] = dl
                res["%s_%s_slew" % (out, "rise" if rising else "fall")] = self._out_slew(r, t_e, out, rising)
                if abs(value_at(r["time"], r[out], t_chk) - (self.vdd if rising else 0)) > 0.01 * self.vdd:
                    raise Unsettled(out)
            w0, w1 = win[k - 1]
            res["energy_%s" % ("rise" if rising else "fall")] = self._window_energy(r, w0, w1)
        return res

    def _window_energy(self, r, w0, w1):
        """Supply energy of [w0, w1], refused (Unsettled) while the events before w0 or after
        the last switching inside still draw current: 0.2 ns at either end must hold under
        1% of the window's energy."""
        e = self._supply_energy(r, w0, w1)
        for a, b in ((w0 - 0.2e-9, w0), (w1 - 0.2e-9, w1)):
            if abs(self._supply_energy(r, a, b)) > 0.01 * abs(e) + 0.05e-15:
                raise Unsettled("energy window")
        return e

    # -- clock pin alone: CLK rises and falls with D equal to the stored Q ---------------
    def clock_only(self, slew, state=None):
        """state: constant D, SE, SI; the first edge stores next_state, the second is measured."""
        for k in range(3):              # slow corners: a longer half period
            try:
                return self._clock_only(slew, state or {"D": 0, "SE": 0, "SI": 0}, 2 ** k)
            except Unsettled:
                pass
        raise RuntimeError("clock-only run not settled")

    def _clock_only(self, slew, state, stretch):
        q = state["SI"] if state["SE"] else state["D"]
        full = self.th.ramp(slew, True)
        H = max(1.5e-9, full + 1.5e-9) * stretch
        clk = Wave(self.th, self.vdd, 0)
        e1 = 0.3e-9 + full
        e2 = e1 + 2 * H
        for t in (e1, e2):
            clk.to(t, 1, slew).to(t + H, 0, slew)
        stop = e2 + 2 * H
        waves = {"CLK": clk.pts}
        for p in ("D", "SE", "SI"):
            waves[p] = [(0.0, state[p] * self.vdd)]
        w = [e2 - full / 2 - 0.05e-9, e2 + H - full / 2 - 0.05e-9, e2 + 2 * H - 0.05e-9]
        r = self._run(waves, 1e-15, 1e-15, stop, marks=_window_marks([w[:2], w[1:]]))
        late = r["q"][r["time"] > e2 - full / 2 - 0.1e-9]    # quiet through the measured cycle
        if max(abs(late - q * self.vdd)) > 0.05 * self.vdd:
            raise RuntimeError("Q moved in the clock-only run")
        t = r["time"]
        res = {}
        res["energy_rise"] = self._window_energy(r, w[0], w[1])
        res["energy_fall"] = self._window_energy(r, w[1], w[2])
        res["charge_rise"] = integral(t, -r["iclk"], w[0], w[1])
        res["charge_fall"] = -integral(t, -r["iclk"], w[1], w[2])
        return res

    # -- data pin capacitance: one pin rises then falls, others static -----------------
    def pin_charge(self, pin, slew, state):
        full = self.th.ramp(slew, True)
        H = max(1.0e-9, full + 1.0e-9)
        waves = {p: [(0.0, state[p] * self.vdd)] for p in PINS_IN}
        w = Wave(self.th, self.vdd, 0)
        t1 = 0.5e-9 + full
        w.to(t1, 1, slew).to(t1 + H, 0, slew)
        waves[pin] = w.pts
        a, b, c = t1 - full / 2 - 0.05e-9, t1 + H - full / 2 - 0.05e-9, t1 + 2 * H - 0.05e-9
        r = self._run(waves, 1e-15, 1e-15, t1 + 2 * H, marks=(a, b, c))
        t, i = r["time"], -r["i" + pin.lower()]
        return {"charge_rise": integral(t, i, a, b), "charge_fall": -integral(t, i, b, c)}

    # -- constraints by a search on the 10% clock-to-output push-out ---------------------
    def _capture(self, kind, x, sclk, sdat, cq, push, ref=None, span=None):
        """One run. kind: setup_rise/setup_fall/hold_rise/hold_fall (the constrained D edge),
        mpw_high1/0, mpw_low1/0 (pulse width, capturing a 1 or a 0). x: setup, hold or pulse
        width (s). Returns (ok, delay)."""
        fck, fd = self.th.ramp(sclk, True), self.th.ramp(sdat, True)
        settle = 1.0e-9 + 5 * (20e-12 + 3e-9 * cq / 1e-12)
        clk = Wave(self.th, self.vdd, 0)
        zero = [(0.0, 0.0)]
        if kind.startswith("setup") or kind.startswith("hold"):
            d_new = 1 if kind in ("setup_rise", "hold_fall") else 0   # value the flop must capture
            d_old = 1 - d_new
            d = Wave(self.th, self.vdd, d_old)
            e1 = 0.3e-9 + fck
            f1 = e1 + fck + settle      # a high phase longer than the ramps, at any transition
            clk.to(e1, 1, sclk).to(f1, 0, sclk)
            low = span + fd + fck + 0.5e-9
            e2 = f1 + low
            clk.to(e2, 1, sclk)
            if kind.startswith("setup"):
                d.to(e2 - x, d_new, sdat)
            else:
                d.to(f1 + 0.3e-9 + fck, d_new, sdat).to(e2 + x, d_old, sdat)
            f2 = e2 + fck + settle + max(x, 0) + fd
            clk.to(f2, 0, sclk)
            stop = t_end = f2 - fck / 2     # Q checked before the clock starts to fall
            waves = {"CLK": clk.pts, "D": d.pts, "SE": zero, "SI": zero}
            edge, want = e2, d_new
        else:                           # mpw_high1, mpw_high0, mpw_low1, mpw_low0
            want = int(kind[-1])        # the value the flop must capture
            d = Wave(self.th, self.vdd, 1 - want)
            e1 = 0.3e-9 + fck
            f1 = e1 + fck + settle
            if kind.startswith("mpw_high"):     # D moves while CLK is low, then a high pulse
                t_d = f1 + fck + 0.3e-9
                e2 = t_d + fck + 2.0e-9         # far beyond the setup time, at ss too
                clk.to(e1, 1, sclk).to(f1, 0, sclk).to(e2, 1, sclk).to(e2 + x, 0, sclk)
                stop = t_end = e2 + x + fck + settle
                edge = e2
            else:                               # D moves while CLK is high, then a low pulse
                t_d = e1 + fck + 0.3e-9
                clk.to(e1, 1, sclk).to(f1, 0, sclk).to(f1 + x, 1, sclk)
                stop = t_end = f1 + x + fck + settle
                edge = f1 + x
            d.to(t_d, want, 0.05e-9)
            waves = {"CLK": clk.pts, "D": d.pts, "SE": zero, "SI": zero}
        r = self._run(waves, cq, 1e-15, stop, TRTOL_SEARCH)
        t_e = self._clk_edge(r, edge, True)
        dl = self._out_delay(r, t_e, "q", want == 1)
        final = value_at(r["time"], r["q"], t_end)
        ok_final = abs(final - want * self.vdd) < 0.1 * self.vdd
        ok = dl is not None and ok_final and (ref is None or dl <= (1 + push) * ref)
        return ok, dl

    def constraint(self, kind, sclk, sdat, cq, push=0.10, lo=-0.5e-9, hi=1.0e-9, res=0.25e-12):
        """Smallest setup/hold/width that passes: (value, reference delay, runs).
        The boundary is bracketed by a passing and a failing run and the bracket narrowed to
        'res' (the result is its passing end, as in a bisection), each trial where the runs so
        far put the boundary (_next_trial) instead of at the middle of the bracket."""
        n0 = self.runs
        fck = self.th.ramp(sclk, True)
        mpw = kind.startswith("mpw")
        if mpw:
            lo = fck * 1.001            # a narrower pulse does not reach the rails
            hi = max(hi, 4 * fck)
        span = lambda: 0 if mpw else hi - lo + 1.0e-9
        run = lambda x, ref: self._capture(kind, x, sclk, sdat, cq, push, ref, span())
        ok, ref = run(hi + 1.0e-9, None)
        if not ok:
            raise RuntimeError("%s: no capture with a long margin" % kind)
        tried = {}                      # x: push-out (delay / ref - 1), None without a delay
        po = lambda dl: None if dl is None else dl / ref - 1
        # The ends of the bracket are run only when the search needs them: when the trials put
        # the boundary beyond one, when three trials in a row moved the other, or at the end if
        # no trial moved them. An end that does not hold widens the bracket, as before.
        hi_ok = lo_ok = False
        moved, widths = [], [hi - lo]
        for _ in range(60):
            if hi - lo <= res and hi_ok and lo_ok:
                return hi, ref, self.runs - n0
            if hi - lo <= res:
                x = hi if not hi_ok else lo
            else:
                # two trials that did not halve the bracket: the middle (as in Brent's method)
                stalled = len(widths) >= 3 and widths[-1] > widths[-3] / 2
                x = (hi + lo) / 2 if stalled else _next_trial(tried, lo, hi, push, res, ref)
                one_way = moved[-3:] in (["hi"] * 3, ["lo"] * 3)
                if x <= lo or (one_way and moved[-1] == "hi" and not lo_ok):
                    x = (hi + lo) / 2 if lo_ok else lo
                elif x >= hi or (one_way and moved[-1] == "lo" and not hi_ok):
                    x = (hi + lo) / 2 if hi_ok else hi
            ok, dl = run(x, ref)
            tried[x] = po(dl)
            if x == hi and not hi_ok:
                if ok:
                    hi_ok = True
                    continue
                lo, hi, lo_ok = hi, hi + 2 * max(hi - lo, 0.5e-9), True    # widen upward
            elif x == lo and not lo_ok:
                if not ok:
                    lo_ok = True
                    continue
                if mpw:                 # a pulse as narrow as the clock ramp passes
                    return fck, ref, self.runs - n0
                lo, hi, hi_ok = lo - 2 * max(hi - lo, 0.5e-9), lo, True    # widen downward
            elif ok:
                hi, hi_ok = x, True
                moved.append("hi")
                widths.append(hi - lo)
                continue
            else:
                lo, lo_ok = x, True
                moved.append("lo")
                widths.append(hi - lo)
                continue
            moved, widths = [], [hi - lo]                                 # after widening
        raise RuntimeError("%s: no boundary found (last bracket %g .. %g)" % (kind, lo, hi))

    # -- leakage of one state ------------------------------------------------------------
    def leakage(self, state, settle=1e-3):
        """state: {CLK, D, SE, SI, Q}. Q is clocked in first, then the inputs take their values;
        the run continues long enough for the stack nodes to settle."""
        s = 0.05e-9
        clk = Wave(self.th, self.vdd, 0)
        d = Wave(self.th, self.vdd, state["Q"])
        se, si = Wave(self.th, self.vdd, 0), Wave(self.th, self.vdd, 0)
        clk.to(0.5e-9, 1, s)
        if not state["CLK"]:
            clk.to(1.5e-9, 0, s)
        d.to(2.5e-9, state["D"], s)
        se.to(2.6e-9, state["SE"], s)
        si.to(2.7e-9, state["SI"], s)
        waves = {"CLK": clk.pts, "D": d.pts, "SE": se.pts, "SI": si.pts}
        self.runs += 1
        r = self.sp.tran(waves, 1e-15, 1e-15, settle, settle / 20, trtol=1)
        t = r["time"]
        q = value_at(t, r["q"], t[-1])
        if abs(q - state["Q"] * self.vdd) > 0.05 * self.vdd:
            raise RuntimeError("state %s: Q is %.3f V" % (state, q))
        p = -(r["ipwr"] + r["ipb"]) * self.vdd
        return float(p[-1]), float(p[-2]), len(t)


def _window_marks(windows):
    """Both ends of each energy window and the starts of its two 0.2 ns settling checks."""
    return [t for w0, w1 in windows for t in (w0 - 0.2e-9, w0, w1 - 0.2e-9, w1)]


def _next_trial(tried, lo, hi, push, res, ref):
    """Next trial of a constraint search: hi passes, lo fails, tried maps every trial to its
    push-out p (None: no delay). Near the boundary ln(p) is close to linear in the margin
    (the push-out about doubles every 10-25 ps at tt); the boundary is where p = push. From
    the two trials whose p is nearest to push (0.5% < p < 100%: far from the boundary p is
    lost in the delay's own noise, past it the flop fails outright), a secant on ln(p) gives
    the estimate, and the trial is placed 0.45 res from it toward the wider side of the
    bracket, so that an estimate within res/2 closes the bracket in two runs. ln(p) steepens
    toward the boundary, so a secant through two passing trials overshoots: kept within the
    passing half of the bracket. With one such trial, on the passing side, a step of 1.5 x 5%
    of the reference delay per e-fold of p (about the rate at tt), within the passing half;
    with none, the middle. An estimate beyond an end returns that end: the caller runs it if
    no trial has, and otherwise takes the middle."""
    mid = (hi + lo) / 2
    pts = sorted(((abs(math.log(p / push)), x, p) for x, p in tried.items()
                  if p is not None and push / 20 < p < 10 * push))
    if len(pts) >= 2 and pts[0][2] != pts[1][2]:
        (_, x1, p1), (_, x2, p2) = pts[:2]
        est = x1 + (math.log(push) - math.log(p1)) * (x2 - x1) / (math.log(p2) - math.log(p1))
        if not lo - res <= est <= hi + res:
            return lo if est < lo else hi   # beyond an end: the caller runs it or bisects
        est = min(max(est, lo), hi)
        if max(p1, p2) < push:          # extrapolated from the passing side: ln(p) steepens
            est = max(est, mid)         # toward the boundary, so this overshoots
        if hi - est > est - lo:         # toward hi, or up to lo + res if that is farther
            x = max(est + 0.45 * res, min(lo + 0.95 * res, est + 0.9 * res))
        else:
            x = min(est - 0.45 * res, max(hi - 0.95 * res, est - 0.9 * res))
        return min(max(x, lo + 0.05 * res), hi - 0.05 * res)
    if len(pts) == 1 and pts[0][1] >= hi:
        _, x1, p1 = pts[0]
        x = max(x1 - 1.5 * 0.05 * ref * math.log(push / p1), (lo + x1) / 2)
        return x if lo < x < hi else mid
    return mid
