"""Every id of the specification is either built and passing (tests/spec_built.txt names the
tests that show it) or a row of UNMET.md, never both and never neither.

usage: python3 spec_ids.py SPEC.md SPEC_BUILT.txt UNMET.md TESTS_DIR
Ids: the first column of the specification's tables (T, C, K, S), the ids that open a clause
in its lists (V, L, G, Q, F, B, P and the next release N), and R (the comparison section,
which has no numbered rows). A row of UNMET.md lists an id when its first cell starts with
it. Prints one line per problem and a verdict; exit 0 clean, 1 a problem, 2 unusable input."""
import os
import re
import sys


def die(msg):
    print("ERROR " + msg)
    sys.exit(2)


def spec_ids(path):
    try:
        text = open(path).read()
    except OSError:
        die("no specification %s" % path)
    ids, section = [], None
    for line in text.splitlines():
        m = re.match(r"^## ([A-Z])\. ", line)
        if m:
            section = m.group(1)
            if section == "R":
                ids.append("R")
            continue
        if section is None:
            continue
        m = re.match(r"^\| ([A-Z][0-9]+) \|", line)
        if m:
            ids.append(m.group(1))
            continue
        # clauses of a list: an id at the start of the line or after '. ' or '(rows of ...): '
        for m in re.finditer(r"(?:^|\. |; |\): )([A-Z][0-9]+) ", line):
            # a clause of this section's list (the next release N stands in section C);
            # an id of another section there is a reference to it
            if m.group(1)[0] == section or (section == "C" and m.group(1)[0] == "N"):
                ids.append(m.group(1))
    if len(ids) < 50:
        die("%s: only %d ids read; not the specification" % (path, len(ids)))
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        die("%s: ids read twice: %s" % (path, " ".join(dup)))
    return ids


def built(path, tests_dir):
    try:
        lines = open(path).read().splitlines()
    except OSError:
        die("no list of built ids %s" % path)
    out, bad = {}, []
    for ln in lines:
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        w = ln.split(None, 2)
        if len(w) < 3 or not re.match(r"^[A-Z][0-9]*$", w[0]):
            die("%s: line not 'ID TESTS WHAT': %s" % (path, ln))
        for t in w[1].split(","):
            if not os.path.isfile(os.path.join(tests_dir, t)):
                bad.append("%s names a test that does not exist: %s" % (w[0], t))
        if w[0] in out:
            bad.append("%s is in %s twice" % (w[0], os.path.basename(path)))
        out[w[0]] = w[1]
    return out, bad


def listed(path):
    try:
        lines = open(path).read().splitlines()
    except OSError:
        die("no UNMET file %s" % path)
    ids = []
    for ln in lines:
        if not ln.startswith("|"):
            continue
        first = ln.strip().strip("|").split("|")[0].strip()
        m = re.match(r"^([A-Z][0-9]*)(?: |$)", first)
        if m:
            ids.append(m.group(1))
    return ids


def main():
    if len(sys.argv) != 5:
        die(__doc__.split("\n\n")[1])
    spec, mapf, unmet, tests_dir = sys.argv[1:]
    ids = spec_ids(spec)
    done, problems = built(mapf, tests_dir)
    rows = listed(unmet)
    known = set(ids)
    for i in ids:
        b, u = i in done, i in rows
        if b and u:
            problems.append("%s is built (%s) and also a row of UNMET.md" % (i, done[i]))
        elif not b and not u:
            problems.append("%s is neither built (spec_built.txt) nor a row of UNMET.md" % i)
    for i in sorted(set(done) - known):
        problems.append("%s in spec_built.txt is not an id of the specification" % i)
    for i in sorted(set(rows) - known):
        problems.append("%s in UNMET.md is not an id of the specification" % i)
    for p in problems:
        print("FAIL " + p)
    print("spec_ids: %d ids, %d built, %d listed, %d problems"
          % (len(ids), len([i for i in ids if i in done]), len([i for i in ids if i in rows]), len(problems)))
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
