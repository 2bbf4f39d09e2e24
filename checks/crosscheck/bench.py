"""Independent ngspice bench for og_sdfso_4: stimulus, runs and measurements.

One ngspice process a corner, driven over a pipe: the model library is read once and each
run only alters the sources and loads. Every waveform is written with wrdata and measured
here (crossings, integrals), so the measuring code is plain Python and can be read.
Units inside: seconds, farads, volts, joules, watts.
"""
import os
import subprocess
import numpy as np

PINS_IN = ("CLK", "D", "SE", "SI")
SAVED = "v(clk) v(d) v(se) v(si) v(q) v(so) i(vpwr) i(vpb) i(vclk) i(vd) i(vse) i(vsi)"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class Spice:
    """ngspice -p over a pipe, one deck, many runs."""

    def __init__(self, work, kit, section, vdd, temp, netlist):
        os.makedirs(work, exist_ok=True)
        self.work, self.vdd, self.n = work, vdd, 0
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        deck = os.path.join(work, "xc.cir")
        with open(deck, "w") as f:
            f.write("* og_sdfso_4 cross-check bench\n"
                    ".lib %s/libs.tech/combined/sky130.lib.spice %s\n"
                    ".include %s\n.temp %g\n"
                    ".option reltol=1e-4 trtol=1\n"
                    "Vpwr vpwr 0 %g\nVpb vpb 0 %g\nVgnd vgnd 0 0\nVnb vnb 0 0\n"
                    % (kit, section, os.path.abspath(netlist), temp, vdd, vdd))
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

    def tran(self, waves, cq, cso, tstop, tmax, opts=()):
        """waves: {pin: [(t, v), ...]}. Returns {vector: array}."""
        lines = list(opts)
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

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
            self.p.wait(timeout=30)
        except Exception:
            self.p.kill()


# --- waveform measurements --------------------------------------------------------------
def cross(t, v, level, rising, after=0.0, before=None):
    """First time after 'after' that v crosses level in the given direction (None if never)."""
    s = v - level
    k = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    for i in k:
        tc = t[i] + (t[i + 1] - t[i]) * (0 - s[i]) / (s[i + 1] - s[i])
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

    def _tmax(self, slews, c_out):
        fastest = min([self.th.ramp(s, True) for s in slews] + [20e-12 + 2.5e-9 * c_out / 1e-12])
        return min(max(fastest / 10, 0.5e-12), 10e-12)

    def _run(self, waves, cq, cso, tstop, tmax):
        self.runs += 1
        return self.sp.tran(waves, cq, cso, tstop, tmax)

    def _supply_energy(self, r, t0, t1):
        """Energy drawn from VPWR and VPB over [t0, t1]. Leakage (tens of pW, under 1e-4 fJ in
        a window) is not subtracted: a 'quiet' current taken from the waveform would carry the
        tail of the last event and, times a long window, cost more than it saves."""
        p = -(r["ipwr"] + r["ipb"]) * self.vdd
        return integral(r["time"], p, t0, t1)

    def _out_delay(self, r, t_edge, out, rising, before=None):
        th = self.th
        t_o = cross(r["time"], r[out], (th.out_r if rising else th.out_f) * self.vdd, rising, t_edge, before)
        return None if t_o is None else t_o - t_edge

    def _out_slew(self, r, t_from, out, rising):
        th, t, v = self.th, r["time"], r[out]
        lo, hi = (th.lo_r, th.hi_r) if rising else (th.hi_f, th.lo_f)
        a = cross(t, v, lo * self.vdd, rising, t_from)
        b = cross(t, v, hi * self.vdd, rising, a if a else t_from)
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
        stop = e[2] + H + full
        r = self._run({"CLK": clk.pts, "D": d.pts, "SE": other["SE"].pts, "SI": other["SI"].pts},
                      cq, cso, stop, self._tmax([slew], min(cq, cso)))
        res = {}
        for k, rising in ((1, True), (2, False)):
            t_e = self._clk_edge(r, e[k], True)
            t_fall = e[k] + H
            for out in ("q", "so"):
                dl = self._out_delay(r, t_e, out, rising, t_fall)
                if dl is None:
                    raise RuntimeError("%s did not %s at edge %d" % (out, "rise" if rising else "fall", k + 1))
                res["%s_%s_delay" % (out, "rise" if rising else "fall")] = dl
                res["%s_%s_slew" % (out, "rise" if rising else "fall")] = self._out_slew(r, t_e, out, rising)
                if abs(value_at(r["time"], r[out], t_fall - full) - (self.vdd if rising else 0)) > 0.01 * self.vdd:
                    raise Unsettled(out)
            w0, w1 = e[k] - full / 2 - 0.05e-9, t_fall - full / 2 - 0.05e-9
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
        r = self._run(waves, 1e-15, 1e-15, stop, self._tmax([slew], 1e-15))
        late = r["q"][r["time"] > e2 - full / 2 - 0.1e-9]    # quiet through the measured cycle
        if max(abs(late - q * self.vdd)) > 0.05 * self.vdd:
            raise RuntimeError("Q moved in the clock-only run")
        t = r["time"]
        res = {}
        w = [e2 - full / 2 - 0.05e-9, e2 + H - full / 2 - 0.05e-9, e2 + 2 * H - 0.05e-9]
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
        r = self._run(waves, 1e-15, 1e-15, t1 + 2 * H, self._tmax([slew], 1e-15))
        t, i = r["time"], -r["i" + pin.lower()]
        a, b, c = t1 - full / 2 - 0.05e-9, t1 + H - full / 2 - 0.05e-9, t1 + 2 * H - 0.05e-9
        return {"charge_rise": integral(t, i, a, b), "charge_fall": -integral(t, i, b, c)}

    # -- constraints by bisection on the 10% clock-to-output push-out -------------------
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
            stop = f2 + fck
            t_end = f2 - fck / 2        # Q checked before the clock starts to fall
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
        # a coarser step than for delays: the pass/fail verdicts moved by less than the
        # bisection resolution between 0.25x and 10x this step
        r = self._run(waves, cq, 1e-15, stop, min(4 * self._tmax([sclk, sdat], cq), 10e-12))
        t_e = self._clk_edge(r, edge, True)
        dl = self._out_delay(r, t_e, "q", want == 1)
        final = value_at(r["time"], r["q"], t_end)
        ok_final = abs(final - want * self.vdd) < 0.1 * self.vdd
        ok = dl is not None and ok_final and (ref is None or dl <= (1 + push) * ref)
        return ok, dl

    def constraint(self, kind, sclk, sdat, cq, push=0.10, lo=-0.5e-9, hi=1.0e-9, res=0.25e-12):
        """Smallest setup/hold/width that passes: (value, reference delay, runs)."""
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
        for _ in range(4):              # widen the bracket until it holds the boundary
            if run(hi, ref)[0]:
                break
            lo, hi = hi, hi + 2 * (hi - lo)
        else:
            raise RuntimeError("%s: fails up to %g" % (kind, hi))
        for _ in range(4):
            if not run(lo, ref)[0]:
                break
            if mpw:
                return fck, ref, self.runs - n0
            lo, hi = lo - 2 * (hi - lo), lo
        else:
            raise RuntimeError("%s: passes down to %g" % (kind, lo))
        while hi - lo > res:
            mid = (hi + lo) / 2
            if run(mid, ref)[0]:
                hi = mid
            else:
                lo = mid
        return hi, ref, self.runs - n0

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
        r = self.sp.tran(waves, 1e-15, 1e-15, settle, settle / 20)
        t = r["time"]
        q = value_at(t, r["q"], t[-1])
        if abs(q - state["Q"] * self.vdd) > 0.05 * self.vdd:
            raise RuntimeError("state %s: Q is %.3f V" % (state, q))
        p = -(r["ipwr"] + r["ipb"]) * self.vdd
        return float(p[-1]), float(p[-2]), len(t)
