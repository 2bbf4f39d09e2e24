"""Run one QA check over its cases and compare the failed rules with the expected ones.

Usage: $PYTHON_EXE run_cases.py CHECK CASES OUT BASE=DIR...
  CHECK  template | lef | xor
  CASES  case file: 'name base expect op args [| op args]...' a line, '#' comments;
         expect is 'pass' or 'RULE[,RULE]' (exactly these rules must fail), then optionally
         '/RULE[,RULE]' (print those rules' measured lines; '*' all); a leading '+' adds the
         rules that the base itself fails (run once, as it is); op '-' is none.
  BASE   a folder holding CELL.gds, CELL.lvs.spice, CELL.lef, lib.lef (rebuilt library LEF)
         and lib_committed.lef (committed library LEF)
Ops are mutate.py operations prefixed with the view they edit: gds:, net:, lef: (all LEF
copies), lefl: (both library LEFs) or lefc: (the committed library LEF only); 'arg:' adds
its words to the check's command line (@ROOT: the repository, @QA: this folder). Exit 1 on any case whose outcome differs.
"""
import os
import shlex
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
CHECKS = os.path.join(HERE, "..", "..", "..", "checks", "qa")
CELL = "og_sdfso_4"
FILES = [CELL + ".gds", CELL + ".lvs.spice", CELL + ".lef", "lib.lef", "lib_committed.lef"]


def command(check, d):
    f = lambda n: os.path.join(d, n)
    if check == "template":
        return ["template_check.py", "--gds", f(CELL + ".gds"), "--netlist", f(CELL + ".lvs.spice"), "--cell", CELL]
    if check == "lef":
        return ["lef_check.py", "--lef", f("lib_committed.lef"), "--built", f("lib.lef"),
                "--cell-lef", f(CELL + ".lef"), "--gds", f(CELL + ".gds"), "--cell", CELL]
    if check == "xor":
        return ["xor_kit.py", "--gds", f(CELL + ".gds"), "--cell", CELL]
    sys.exit("unknown check " + check)


def run(check, d, extra):
    cmd = command(check, d)
    t0 = time.time()
    r = subprocess.run([sys.executable, os.path.join(CHECKS, cmd[0])] + cmd[1:] + extra, capture_output=True, text=True)
    lines = r.stdout.splitlines()
    failed = sorted(ln.split()[1] for ln in lines if ln.startswith("FAIL "))
    return r, lines, failed, time.time() - t0


def main():
    check, cases, out = sys.argv[1:4]
    bases = dict(b.split("=", 1) for b in sys.argv[4:])
    root = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
    baseline = {}
    bad = n = 0
    for line in open(cases):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, base, expect, rest = (line.split(None, 3) + ["-"])[:4]
        if base not in bases:
            print("MISMATCH %s: no base '%s' given" % (name, base))
            bad += 1
            continue
        n += 1
        d = os.path.join(out, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for fn in FILES:
            src = os.path.join(bases[base], fn)
            if os.path.exists(src):
                shutil.copyfile(src, os.path.join(d, fn))
        err, extra = "", []
        for op in [shlex.split(o) for o in rest.split("|") if o.strip() not in ("", "-")]:
            kind, opname = op[0].split(":", 1)
            if kind == "arg":
                extra += [w.replace("@ROOT", root).replace("@QA", HERE) for w in [opname] + op[1:]]
                continue
            targets = {"gds": [CELL + ".gds"], "net": [CELL + ".lvs.spice"],
                       "lef": [CELL + ".lef", "lib.lef", "lib_committed.lef"],
                       "lefl": ["lib.lef", "lib_committed.lef"], "lefc": ["lib_committed.lef"]}[kind]
            for t in targets:
                if not os.path.exists(os.path.join(d, t)):
                    continue
                r = subprocess.run([sys.executable, os.path.join(HERE, "mutate.py"),
                                    "net" if kind == "net" else "lef" if kind.startswith("lef") else "gds",
                                    os.path.join(d, t), CELL, opname] + op[1:],
                                   capture_output=True, text=True)
                if r.returncode:
                    err += "mutation %s failed: %s%s" % (" ".join(op), r.stdout, r.stderr)
        r, lines, failed, dt = run(check, d, extra)
        with open(d + ".log", "w") as f:
            f.write(r.stdout + r.stderr)
        e, _, show = expect.lstrip("+").partition("/")
        show = show.split(",") if show else []
        want = set() if e == "pass" else set(e.split(","))
        if expect.startswith("+"):
            if base not in baseline:      # the base's own failures, run once as it is
                bd = os.path.join(out, "_" + base)
                shutil.rmtree(bd, ignore_errors=True)
                os.makedirs(bd)
                for fn in FILES:
                    if os.path.exists(os.path.join(bases[base], fn)):
                        shutil.copyfile(os.path.join(bases[base], fn), os.path.join(bd, fn))
                baseline[base] = run(check, bd, [])[2]
                print("baseline of %s: %s" % (base, ",".join(baseline[base]) or "no rule fails"))
            want |= set(baseline[base])
        want = sorted(want)
        sane = (r.returncode == 0) == (not failed) and r.returncode in (0, 1)
        ok = not err and sane and failed == want
        bad += not ok
        print("%s %-22s %-8s expect %-22s got %-22s (%.1f s)" % ("ok      " if ok else "MISMATCH", name, base,
              ",".join(want) or "pass", ",".join(failed) or ("pass" if r.returncode == 0 else "exit %d" % r.returncode), dt))
        for ln in lines:
            if ln.startswith("FAIL ") or (ln.split()[1:2] and (ln.split()[1] in show or "*" in show)) or ("*" in show and ln.startswith("     ")) or ln.startswith("ERROR"):
                print("         | " + ln)
        if not ok:
            for ln in (err + r.stderr).splitlines()[-8:]:
                print("         ! " + ln)
    print("%d cases, %d mismatched" % (n, bad))
    return 1 if bad or not n else 0


if __name__ == "__main__":
    sys.exit(main())
