#!/usr/bin/env bash
# No switch in the product for the tests: a planted bug is a patch or damage script that a
# test applies to a copy, never a variable the product reads. The product is every script
# under magic/, char/, block/, checks/, common/ and cells/, and the top Makefile that
# includes their .mk files. This test collects
#   the variables the tests set: NAME=value before a command or as its argument (env, make,
#     the tests' helpers that pass VAR=value on), export NAME, Tcl set ::env(NAME), Python
#     os.environ[NAME] = ...; a statement of assignments alone is a shell variable and
#     does not count;
#   the variables the product reads: Tcl $::env(NAME), info exists env(NAME), og::env NAME;
#     shell ${NAME...} and $NAME; Python os.environ[...] / os.environ.get / getenv / "NAME" in
#     os.environ; Make $(NAME) and ${NAME};
#   Verilog defines the same way: the tests' -DNAME and +define+NAME, the product models'
#     `ifdef, `ifndef and `elsif NAME;
#   the variables the product sets itself (by the same rules: a Make recipe's OG_CELL=...,
#     export in the Makefile), which are its own interface, not a test's;
# and fails on a variable that the tests set and the product reads but does not set, unless
# it is on the allow-list below. Names are upper case (the project's variables all are;
# Verilog defines may hold lower case).
# This file is left out of the collection: its cases spell out the reads and sets they plant.
# Cases: copies of the product with one script reading a test-only variable (one for each
# way of reading), a copy of the tests setting a variable that only the product's user sets,
# and copies of both with a model define that only a test passes, must fail; the same
# copies reading an allowed variable or define must pass.
set -u
. "$OG_ROOT/tests/lib.sh"

# Variables a user sets too, so that a product script may read them although tests set them.
# Each is where to find things or which input to use, never a change of what the product does
# with its inputs.
allow=(
    OG_ROOT      # the project folder: tests/run exports it; a user running one script by hand sets it
    OG_BUILD     # the build folder (README: make BUILD=...; the test scripts read it as OG_BUILD)
    BUILD        # the build folder on the make command line (README, Makefile)
    PDK_ROOT     # the kit's install folder: the user's environment, as for every sky130A tool
    PDK          # the kit's name (sky130A); a user with another kit gets 'nokit' (SPEC P3)
    PYTHON_EXE   # KLayout's Python (README, Tools)
    OG_RUN       # the run folder of one test: set by tests/run and by a user running one test by
                 # hand; read only by the tests' helpers kept beside the code they drive
                 # (block/testlib.sh, checks/crosscheck/test_corner.sh), which no build runs
    OG_CASE      # the case script magic/damage.tcl applies to a copy of a cell (that script is
                 # the harness for the tests' damaged layouts; a user makes a damaged copy with it)
    OG_MAG       # the folder of the .mag that magic/drc.tcl checks (the DRC gate's input)
    OG_UNTIL     # the step after which block/flow.tcl stops and saves the database (floorplan,
                 # place): a user looks at a half-made block with it
    OG_SDC       # constraints of the block flow and sign-off timing (default block/og_block.sdc)
    OG_STA_OUT   # where block/sta.tcl writes its reports (default OG_OUT/sta)
    OG_RC        # block/rcx.tcl: extract with this OpenRCX rules deck ...
    OG_SPEF      # ... into this SPEF, instead of the corner's (any deck of the kit)
    OG_SPEC_OUT  # block/spec.tcl run alone: the file for what the tools hold of the spec
    OG_SPEC_SPEF # block/spec.tcl run alone: the wire capacitance of this SPEF instead
    SO_DIR       # where the sign-off of block/signoff.mk writes (its header: SO_* inputs point
                 # it at another routed design)
    # Verilog defines of the models: the kit's hd models' own (libs.ref/sky130_fd_sc_hd/verilog)
    USE_POWER_PINS  # the power pins as ports
    FUNCTIONAL      # no delays and no timing checks
)

# scan TESTS PRODUCT_ROOT: prints "NAME: read ...; set by tests ..." for each variable read by
# a product script under PRODUCT_ROOT and set only by a script under TESTS; exit 1 if any,
# 2 if the collection found too little to be a real one
scan() {
    python3 - "$1" "$2" "$(basename "$0")" "${allow[@]}" <<'PY'
import os, re, shlex, sys
tests, root, me, allow = sys.argv[1], sys.argv[2], sys.argv[3], set(sys.argv[4:])
PRODUCT = ["magic", "char", "block", "checks", "common", "cells"]
NAME = r"[A-Z][A-Z0-9_]*"
ASSIGN = re.compile(r"^%s=" % NAME)

def kind(path):
    """script kind of a file: by its ending, else by its #! line; None for data files"""
    ext = os.path.splitext(path)[1]
    if ext in (".sh", ".tcl", ".py", ".mk", ".v"):
        return ext[1:]
    if os.path.basename(path) == "Makefile":
        return "mk"
    with open(path, errors="replace") as f:
        first = f.readline()
    if first.startswith("#!"):
        return "py" if "python" in first else "tcl" if "tclsh" in first else "sh"
    return None

def scripts(top):
    for d, sub, fs in os.walk(top):
        sub.sort()
        for f in sorted(fs):
            p = os.path.join(d, f)
            k = kind(p)
            if k and f != me:
                yield p, k

def sets(text):
    """(NAME, line) of each variable a script puts in the environment of what it runs"""
    out = []
    for n, line in enumerate(text.split("\n"), 1):
        if line.lstrip().startswith("#"):
            continue
        for p in (r"\bset\s+(?:::)?env\((%s)\)" % NAME, r"environ\[\s*['\"](%s)['\"]\s*\]\s*=(?!=)" % NAME):
            out += [(m.group(1), n) for m in re.finditer(p, line)]
        # a Verilog define given to a simulator or compiler
        out += [(m.group(1), n) for m in re.finditer(r"(?:\s-D|\+define\+)([A-Za-z_]\w*)", line)]
        for m in re.finditer(r"\bexport\s+((?:%s(?:=\S*)?\s*)+)" % NAME, line):
            out += [(w.split("=")[0], n) for w in m.group(1).split()]
        # statements split on ; & | outside quotes; in one that is not all assignments, every
        # NAME=value word (also inside Make's $(call ...,NAME=...)) goes to a command
        try:
            lx = shlex.shlex(line, posix=True, punctuation_chars=";&|")
            lx.whitespace_split = True
            lx.commenters = "#"
            toks = list(lx)
        except ValueError:
            toks = line.split()
        stmt = []
        for t in toks + [";"]:
            if t and set(t) <= set(";&|"):
                if stmt and not all(ASSIGN.match(w) for w in stmt) and stmt[0] not in ("local", "declare", "readonly", "set"):
                    for w in stmt:
                        out += [(m.group(1), n) for m in re.finditer(r"(?:^|[,(])(%s)=" % NAME, w)]
                stmt = []
            else:
                stmt.append(t)
    return out

READS = {
    "tcl": [r"\benv\((%s)\)" % NAME, r"\bog::env\s+(%s)" % NAME],
    "sh": [r"\$\{(%s)" % NAME, r"\$(%s)" % NAME],
    "py": [r"environ(?:\.get\(|\[)\s*['\"](%s)['\"]" % NAME, r"getenv\(\s*['\"](%s)['\"]" % NAME,
           r"['\"](%s)['\"]\s+in\s+os\.environ" % NAME],
    "mk": [r"(?<!\$)\$[({](%s)[)}]" % NAME, r"\$\$\{?(%s)" % NAME],
    "v": [r"`(?:ifdef|ifndef|elsif)\s+([A-Za-z_]\w*)"],
}
def reads(text, k):
    return [(m.group(1), n) for n, line in enumerate(text.split("\n"), 1)
            for p in READS[k] for m in re.finditer(p, line)]

def where(d, name):
    return " ".join(d[name][:3]) + (" ..." if len(d[name]) > 3 else "")

tset, pset, pread = {}, {}, {}
for p, k in scripts(tests):
    if k == "v":
        continue
    for name, n in sets(open(p, errors="replace").read()):
        tset.setdefault(name, []).append("%s:%d" % (os.path.relpath(p, os.path.dirname(tests)), n))
product = [(p, k) for d in PRODUCT for p, k in scripts(os.path.join(root, d))]
if os.path.exists(os.path.join(root, "Makefile")):
    product.append((os.path.join(root, "Makefile"), "mk"))
for p, k in product:
    text = open(p, errors="replace").read()
    for name, n in ([] if k == "v" else sets(text)):
        pset.setdefault(name, []).append("%s:%d" % (os.path.relpath(p, root), n))
    for name, n in reads(text, k):
        pread.setdefault(name, []).append("%s:%d" % (os.path.relpath(p, root), n))
print("collected: %d variables set by tests, %d read and %d set by %d product scripts"
      % (len(tset), len(pread), len(pset), len(product)))
# a collection this small means the reader is broken, not that the product is clean
if len(tset) < 10 or len(pread) < 20 or len(product) < 50:
    sys.exit(2)
bad = [n for n in sorted(set(tset) & set(pread)) if n not in pset and n not in allow]
for n in bad:
    print("%s: read by %s; set only by tests: %s" % (n, where(pread, n), where(tset, n)))
sys.exit(1 if bad else 0)
PY
}

out=$(scan "$OG_ROOT/tests" "$OG_ROOT"); rc=$?
echo "$out" | sed 's/^/    /'
if [ $rc -eq 0 ]; then ok "no product script reads a variable that only tests set"
else bad "product scripts read variables that only tests set (exit $rc)"; fi

# cases: a copy of the product folders (and of the tests) with one line added to one script
copy_product() {
    rm -rf "$OG_RUN/p"; mkdir -p "$OG_RUN/p"
    cp -r "$OG_ROOT"/{magic,char,block,checks,common,cells,Makefile} "$OG_RUN/p/"
}
# read_case WANT VAR FILE LINE: LINE added to the copy of product script FILE; WANT fail: the
# scan must fail naming VAR; pass: it must pass
read_case() {
    local want=$1 var=$2 file=$3 line=$4
    copy_product
    [ -f "$OG_RUN/p/$file" ] || { bad "no product script $file to copy"; return; }
    printf '%s\n' "$line" >> "$OG_RUN/p/$file"
    out=$(scan "$OG_ROOT/tests" "$OG_RUN/p"); rc=$?
    if [ "$want" = fail ] && [ $rc -eq 1 ] && grep -q "^$var: read by $file:" <<<"$out"; then
        ok "$file reading $var ($line) fails, as it must"
    elif [ "$want" = pass ] && [ $rc -eq 0 ]; then ok "$file reading $var ($line) passes"
    else bad "$file reading $var ($line): exit $rc, want $want: $(tail -3 <<<"$out" | tr '\n' ';')"; fi
}
# OG_CASE_*: set by the block tests for their damage scripts (tests/cases/block), read by no
# product script
read_case fail OG_CASE_TRIM  block/check.tcl 'set trim $::env(OG_CASE_TRIM)'
read_case fail OG_CASE_DX    block/flow.tcl 'set dx [og::env OG_CASE_DX 0]'
read_case fail OG_CASE_FLIP  magic/views.tcl 'if {[info exists env(OG_CASE_FLIP)]} { set flip 1 }'
read_case fail OG_CASE_DY    block/signoff/drc.sh 'dy=${OG_CASE_DY:-0}'
read_case fail OG_CASE_MASTER checks/crosscheck/compare.py 'MASTER = os.environ.get("OG_CASE_MASTER")'
read_case fail OG_CASE_DELTA char/sim_budget.py 'DELTA = os.getenv("OG_CASE_DELTA")'
read_case fail OG_CASE_TRIM  checks/crosscheck/crosscheck.mk 'XC_TRIM := $(OG_CASE_TRIM)'
# the passing twin: the same kind of read of a variable the user sets too
read_case pass OG_BUILD      block/check.tcl 'set b $::env(OG_BUILD)'

# a copy of the tests that sets XC_WHOLE (a make variable of checks/crosscheck/crosscheck.mk
# that only its user sets) on a make command line must fail
rm -rf "$OG_RUN/t"; cp -r "$OG_ROOT/tests" "$OG_RUN/t"
printf '%s\n' 'make -C "$OG_ROOT" XC_WHOLE=ss_100C_1v60 crosscheck' >> "$OG_RUN/t/2_timing/30_crosscheck_tt.sh"
out=$(scan "$OG_RUN/t" "$OG_ROOT"); rc=$?
if [ $rc -eq 1 ] && grep -q "^XC_WHOLE: .*set only by tests: t/2_timing/30_crosscheck_tt.sh:" <<<"$out"; then
    ok "a test setting XC_WHOLE on the make command line fails, as it must"
else bad "a test setting XC_WHOLE: exit $rc: $(tail -3 <<<"$out" | tr '\n' ';')"; fi

# the model switch this project once had: a copy of the tests passing a define to iverilog and
# a copy of the model that leaves its checks out under it must fail; the kit's USE_POWER_PINS
# in the same places must pass
define_case() {
    local want=$1 def=$2
    copy_product; rm -rf "$OG_RUN/t"; cp -r "$OG_ROOT/tests" "$OG_RUN/t"
    printf '%s\n' "iverilog -D$def -o off.vvp \$M" >> "$OG_RUN/t/2_timing/22_model_checks.sh"
    printf '%s\n' "\`ifndef $def" '`endif' >> "$OG_RUN/p/cells/og_sdfso_4/og_sdfso_4.v"
    out=$(scan "$OG_RUN/t" "$OG_RUN/p"); rc=$?
    if [ "$want" = fail ] && [ $rc -eq 1 ] && grep -q "^$def: read by cells/og_sdfso_4/og_sdfso_4.v:" <<<"$out"; then
        ok "define $def passed by a test and read by the model fails, as it must"
    elif [ "$want" = pass ] && [ $rc -eq 0 ]; then ok "define $def passed by a test and read by the model passes"
    else bad "define $def: exit $rc, want $want: $(tail -3 <<<"$out" | tr '\n' ';')"; fi
}
define_case fail OGLE_NO_ICARUS_CHECKS
define_case pass USE_POWER_PINS
finish
