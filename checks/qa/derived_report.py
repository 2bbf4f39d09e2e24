"""Report of the derived-layer QA checks of one cell, from a run of checks/qa/derived.tcl.

Usage: python3 derived_report.py CELL RUN_OUTPUT > reports/qa_CELL.md
(make qa-derived-report writes it for every cell; tests/1_physical/27_qa_derived.sh compares
the committed report with one written from its own run.) Exit 2 on a run that did not finish."""
import sys

ROWS = {
    "Q1": "rows gate, nfet, pfet",
    "Q3": "row isolated_tap",
    "Q4": "row poly_licon1",
    "Q6": "row floating_met*",
    "Q2": "rows source_diffusion, drain_diffusion",
    "Q5": "row routing_terminal",
}


def main():
    cell, path = sys.argv[1:3]
    try:
        lines = open(path).read().splitlines()
    except OSError:
        print("no run output %s" % path, file=sys.stderr)
        return 2
    if not any(ln.startswith("derived_check %s:" % cell) for ln in lines):
        print("%s: the run did not finish" % path, file=sys.stderr)
        return 2
    out = ["# %s: QA checks on the kit's derived layers" % cell, "",
           "Each check computes a derived layer of SKY130 design rules, Table C3 (Layers Definitions), "
           "with Magic (checks/qa/derived.tcl; the layers are the output style of checks/qa/table_c3.cifout) "
           "on the cell as built from its committed .mag. Written by `make qa-derived-report`; "
           "tests/1_physical/27_qa_derived.sh checks that it is current.", "",
           "| check | Table C3 | verdict | figures |", "| --- | --- | --- | --- |"]
    notes = []
    for ln in lines:
        w = ln.split(None, 2)
        if len(w) == 3 and w[0] in ("PASS", "FAIL", "UNMET") and w[1] in ROWS:
            out.append("| %s | %s | %s | %s |" % (w[1], ROWS[w[1]], w[0], w[2].replace("|", "/")))
        elif len(w) == 3 and w[0] in ("FIND", "INFO") and w[1] in ROWS:
            notes.append("- %s %s: %s" % (w[1], "finding" if w[0] == "FIND" else "context", w[2]))
    out += ["", "Findings and context:", ""] + (notes or ["- none"])
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
