"""The test block's expected constraints, read from the specification's block table (S) and
corner table (K) in its copy tests/fixtures/SPEC.md, in the row format block/spec_compare.tcl
reads (units ns, pF). The corners are those of corners.rules, each looked up in table K for
its RC rules (S10: corner-RC pairs as K).

usage: python3 spec_block.py SPEC.md CORNERS.rules > expected.txt
Exit 2 when a row of S or K is missing or does not read as expected: a value is never made up."""
import re
import sys


def die(msg):
    print("ERROR " + msg, file=sys.stderr)
    sys.exit(2)


def table(text, letter):
    """{id: [cells after the id]} of the specification's table LETTER."""
    rows, inside = {}, False
    for line in text.splitlines():
        if line.startswith("## "):
            inside = line.startswith("## %s. " % letter)
            continue
        m = re.match(r"^\| (%s[0-9]+) \|(.*)\|\s*$" % letter, line) if inside else None
        if m:
            rows[m.group(1)] = [c.strip() for c in m.group(2).split("|")]
    return rows


def value(rows, rid, pattern):
    if rid not in rows:
        die("the specification has no row %s" % rid)
    m = re.fullmatch(pattern, rows[rid][-1])
    if not m:
        die("row %s reads '%s', not /%s/" % (rid, rows[rid][-1], pattern))
    return m.groups()


def main():
    if len(sys.argv) != 3:
        die(__doc__.split("\n\n")[1])
    try:
        text = open(sys.argv[1]).read()
        corners = [l.split()[1] for l in open(sys.argv[2]) if l.split()[:1] == ["corner"]]
    except OSError as e:
        die(str(e))
    S, K = table(text, "S"), table(text, "K")
    port, period = value(S, "S1", r"port `(\w+)`, period ([0-9.]+) ns")
    (unc,) = value(S, "S2", r"([0-9.]+) ns")
    (ctr,) = value(S, "S3", r"([0-9.]+) ns")
    (io,) = value(S, "S4", r"([0-9.]+) ns on every other port")
    (itr,) = value(S, "S5", r"([0-9.]+) ns")
    (load,) = value(S, "S6", r"([0-9.]+) pF")
    early, late = value(S, "S7", r"early ([0-9.]+), late ([0-9.]+)")
    (mtr,) = value(S, "S8", r"([0-9.]+) ns")
    (fo,) = value(S, "S9", r"([0-9]+)")
    value(S, "S10", r"as K")
    rc = {}
    for cells in K.values():
        rc[cells[0]] = cells[4]
    if not corners:
        die("no corner in %s" % sys.argv[2])
    for c in corners:
        if c not in rc or not re.fullmatch(r"\w+", rc[c]):
            die("corner %s has no RC rules in table K" % c)
    out = ["# Expected constraints of the test block, read by tests/spec_block.py from the",
           "# specification's tables S and K (its copy in tests/fixtures/); units ns, pF.",
           "clocks %s" % port, "clock_port %s %s" % (port, port), "clock_period %s %s" % (port, period),
           "clock_uncertainty_setup %s %s" % (port, unc), "clock_uncertainty_hold %s %s" % (port, unc),
           "clock_transition %s %s" % (port, ctr),
           "# every port but the clock (S4)", "input_delay %s" % io, "output_delay %s" % io,
           "input_transition %s" % itr, "output_load %s" % load,
           "derate_early %s" % early, "derate_late %s" % late,
           "max_transition %s" % mtr, "max_fanout %s" % fo,
           "# nothing but the specification's constraints is loaded",
           "other_constraints none",
           "# corners and the RC rules of each (sign-off only)",
           "corners %s" % " ".join(corners)] + ["rc %s %s" % (c, rc[c]) for c in corners]
    print("\n".join(out))


if __name__ == "__main__":
    main()
