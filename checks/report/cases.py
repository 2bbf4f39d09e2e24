#!/usr/bin/env python3
"""Cases of the report check: edited copies of the committed report and UNMET.md.

usage: cases.py CASE_DIR WORK_DIR [--from DIR] [report.py options...]
Each CASE_DIR/*.edit copies reports/og_sdfso_4_vs_sdfxtp_4.md and UNMET.md to WORK_DIR,
applies its edits and runs 'report.py check' on the copies; 'expect pass' or 'expect fail'.
Edits, one a line (FILE is report or unmet; each must change something):
  sub FILE REGEX REPLACEMENT      first match, lines matched one by one (re.M)
  drop FILE REGEX                 the first line that matches
  append FILE TEXT                a line at the end
"""
import glob
import os
import re
import shlex
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import report   # noqa: E402


def main():
    cdir, work = sys.argv[1:3]
    extra = sys.argv[3:]
    src = {"report": os.path.join(ROOT, report.REPORT), "unmet": os.path.join(ROOT, "UNMET.md")}
    if extra[:1] == ["--from"]:       # development: copies of the files from elsewhere
        src = {"report": os.path.join(extra[1], "report.md"), "unmet": os.path.join(extra[1], "UNMET.md")}
        extra = extra[2:]
    files = sorted(glob.glob(os.path.join(cdir, "*.edit")))
    if not files:
        sys.exit("no cases in %s" % cdir)
    wrong = 0
    for case in files:
        name = os.path.basename(case)[:-5]
        d = os.path.join(work, name)
        os.makedirs(d, exist_ok=True)
        paths = {"report": os.path.join(d, "report.md"), "unmet": os.path.join(d, "UNMET.md")}
        shutil.copy(src["report"], paths["report"])
        shutil.copy(src["unmet"], paths["unmet"])
        expect, broken = None, None
        with open(case) as f:
            for line in f:
                w = shlex.split(line, comments=True)
                if not w:
                    continue
                if w[0] == "expect":
                    expect = w[1]
                    continue
                with open(paths[w[1]]) as g:
                    text = g.read()
                if w[0] == "sub":
                    new = re.sub(w[2], w[3], text, count=1, flags=re.M)
                elif w[0] == "drop":
                    lines = text.split("\n")
                    hit = [i for i, l in enumerate(lines) if re.search(w[2], l)]
                    new = "\n".join(lines[:hit[0]] + lines[hit[0] + 1:]) if hit else text
                elif w[0] == "append":
                    new = text + w[2] + "\n"
                else:
                    sys.exit("%s: unknown edit %s" % (case, w[0]))
                if new == text:
                    broken = "edit '%s' changes nothing" % line.strip()
                with open(paths[w[1]], "w") as g:
                    g.write(new)
        if broken:
            print("WRONG %-30s %s" % (name, broken))
            wrong += 1
            continue
        p = subprocess.run([sys.executable, os.path.join(HERE, "report.py"), "check", "--report", paths["report"],
                            "--unmet", paths["unmet"]] + extra, capture_output=True, text=True)
        ok = p.returncode == (0 if expect == "pass" else 1)     # a crash is never a pass
        last = (p.stdout.strip().split("\n") or [""])[-1]
        print("%s %-30s expect %s, got exit %d: %s" % ("ok   " if ok else "WRONG", name, expect, p.returncode, last))
        if p.returncode not in (0, 1):
            print(p.stderr[-2000:])
        wrong += not ok
    print("%d cases, %d wrong" % (len(files), wrong))
    sys.exit(1 if wrong else 0)


if __name__ == "__main__":
    main()
