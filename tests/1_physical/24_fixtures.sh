#!/usr/bin/env bash
# Copies of reference documents (tests/fixtures/, made by `make fixtures` from the list
# tests/fixtures.list) and what the project takes from them:
#   - every listed copy is there, and every file there is listed; where the reference folder
#     is beside the repository, each copy is byte-identical to the document its title names
#     (tests/fixtures.sh --check);
#   - block/signoff/ar_met2.py quotes SKY130 Process Design Rules, Layers Reference, Table C3,
#     rows AR_met2_A, AR_met2_B, met2GroundOrFloat, met2GroundOrFloatVia and P+_tap word for
#     word, and its constants (0.35, 0.05, 0.032, more than 2 via2) are the rows' numbers.
# Cases, on a scratch tree with a made-up reference folder: a copy one byte off fails, an index
# without the title or with it twice stops (exit 2), `make fixtures`'s copy mends the first;
# ar_met2.py with a threshold changed, and the table copy with a side factor changed, fail.
set -u
. "$OG_ROOT/tests/lib.sh"
list=$OG_ROOT/tests/fixtures.list
table=$OG_ROOT/tests/fixtures/sky130_design_rules_table_c3.txt

while IFS=$'\t' read -r f title; do
    case $f in ''|\#*) continue ;; esac
    if [ -s "$OG_ROOT/tests/fixtures/$f" ]; then ok "tests/fixtures/$f ($title)"; else bad "tests/fixtures/$f missing or empty"; fi
done <"$list"
# and nothing in tests/fixtures/ that the list does not name (a file put there by hand)
for p in "$OG_ROOT"/tests/fixtures/*; do
    [ -e "$p" ] || continue
    awk -F'\t' -v f="${p##*/}" '$1 == f { found = 1 } END { exit !found }' "$list" \
        || bad "tests/fixtures/${p##*/} is not in tests/fixtures.list (copied by no command)"
done
out=$(bash "$OG_ROOT/tests/fixtures.sh" --check 2>&1); rc=$?
echo "$out"
if [ $rc -ne 0 ]; then bad "copies against the reference folder (rc $rc)"
elif grep -q 'not compared' <<<"$out"; then ok "copies kept as committed (no reference folder to compare with)"
else ok "copies byte-identical to the reference folder's documents"; fi

# rows TABLE ARPY: ar_met2.py's quotes and constants against the table's rows
rows() {
    python3 - "$1" "$2" <<'EOF'
import re, sys
table, arpy = sys.argv[1], sys.argv[2]
alg = {}
for line in open(table, encoding="utf-8"):
    f = [x.strip() for x in line.split("|")]
    if len(f) > 3:
        alg[f[1]] = re.sub(r"(\\n)+$", "", f[2])
src = open(arpy).read()
doc = " ".join(src.split('"""')[1].split())
const = {k: float(v) for k, v in re.findall(r"^(SIDE_FACTOR|THRESH_A|THRESH_B|B_MIN_VIA2) = ([0-9.]+)", src, re.M)}
bad = 0
def check(what, good):
    global bad
    print(("ok   " if good else "FAIL ") + what)
    bad += not good
for name in ("AR_met2_A", "AR_met2_B", "met2GroundOrFloat", "met2GroundOrFloatVia", "P+_tap"):
    text = " ".join(alg.get(name, "").split())
    check("row %s quoted word for word" % name, bool(text) and text in doc)
def num(name, pat):
    m = re.search(pat, alg.get(name, ""))
    return float(m.group(1)) if m else None
want = {"THRESH_A": num("AR_met2_A", r">=\s*([0-9.]+)"),
        "THRESH_B": num("AR_met2_B", r"<=\s*([0-9.]+)"),
        "SIDE_FACTOR": num("AR_met2_A", r"\*\s*([0-9.]+)\)\]"),
        "B_MIN_VIA2": None}
n = num("met2GroundOrFloatVia", r"via2\s*>\s*([0-9]+)")
want["B_MIN_VIA2"] = n + 1 if n is not None else None
check("AR_met2_B side factor equals AR_met2_A's", num("AR_met2_B", r"\*\s*([0-9.]+)\)\]") == want["SIDE_FACTOR"])
for k, v in want.items():
    check("%s = %s (table: %s)" % (k, const.get(k), v), v is not None and const.get(k) == v)
sys.exit(1 if bad else 0)
EOF
}
rows "$table" "$OG_ROOT/block/signoff/ar_met2.py" && ok "ar_met2.py follows Table C3" || bad "ar_met2.py against Table C3"

# --- cases, on a scratch tree --------------------------------------------------------------
t=$OG_RUN/tree; r=$OG_RUN/reference
rm -rf "$t" "$r"; mkdir -p "$t/tests/fixtures" "$r"
cp "$OG_ROOT/tests/fixtures.sh" "$OG_ROOT/tests/fixtures.list" "$t/tests/"
cp "$OG_ROOT"/tests/fixtures/* "$t/tests/fixtures/"
# the specification sits beside the reference folder, as in the shared folder
cp "$OG_ROOT/tests/fixtures/SPEC.md" "$OG_RUN/SPEC.md"
# a reference folder whose index names each listed copy under a made-up file name
{ echo "| file | title and section | where |"; echo "| --- | --- | --- |"
  i=0
  while IFS=$'\t' read -r f title; do
      case $f in ''|\#*) continue ;; esac
      i=$((i + 1)); cp "$OG_ROOT/tests/fixtures/$f" "$r/doc$i.txt"
      echo "| \`doc$i.txt\` | Made-up title, $title. | cases |"
  done <"$OG_ROOT/tests/fixtures.list"; } >"$r/INDEX.md"
fx() {  # fx WANT_RC LABEL [--check]: tests/fixtures.sh of the scratch tree on the made-up folder
    local want=$1 label=$2; shift 2
    out=$(OG_REFERENCE=$r bash "$t/tests/fixtures.sh" "$@" 2>&1); rc=$?
    if [ $rc -eq "$want" ]; then ok "case $label: rc $rc"; else bad "case $label: rc $rc, want $want: $out"; fi
}
first=$(awk -F'\t' '$1 !~ /^#/ && NF == 2 { print $1; exit }' "$OG_ROOT/tests/fixtures.list")
fx 0 "copies as committed" --check
printf 'x' >>"$t/tests/fixtures/$first"
fx 1 "a copy one byte longer" --check
fx 0 "make fixtures copies it again"
fx 0 "and the copy then agrees" --check
cp "$r/INDEX.md" "$r/INDEX.orig"
grep -v '^| `doc1' "$r/INDEX.orig" >"$r/INDEX.md"
fx 2 "index without the title" --check
{ cat "$r/INDEX.orig"; grep '^| `doc1' "$r/INDEX.orig" | sed 's/doc1/doc9/'; } >"$r/INDEX.md"
fx 2 "index with the title twice" --check
cp "$r/INDEX.orig" "$r/INDEX.md"
rm -rf "$OG_RUN/noref"; mkdir -p "$OG_RUN/noref"
out=$(OG_REFERENCE=$OG_RUN/noref/absent bash "$t/tests/fixtures.sh" --check 2>&1); rc=$?
[ $rc -eq 0 ] && grep -q 'not compared' <<<"$out" && ok "case no reference folder: says the copies are not compared" \
    || bad "case no reference folder: rc $rc: $out"

sed 's/^THRESH_A = 0.05 /THRESH_A = 0.04 /' "$OG_ROOT/block/signoff/ar_met2.py" >"$OG_RUN/ar_met2_a004.py"
cmp -s "$OG_RUN/ar_met2_a004.py" "$OG_ROOT/block/signoff/ar_met2.py" && bad "case THRESH_A 0.04: the edit did not apply"
rows "$table" "$OG_RUN/ar_met2_a004.py" >/dev/null && bad "case ar_met2.py THRESH_A 0.04 passes" || ok "case ar_met2.py THRESH_A 0.04 fails"
sed '/AR_met2_B/s/\* 0\.35/* 0.36/' "$table" >"$OG_RUN/table_b036.txt"
cmp -s "$OG_RUN/table_b036.txt" "$table" && bad "case side factor 0.36: the edit did not apply"
rows "$OG_RUN/table_b036.txt" "$OG_ROOT/block/signoff/ar_met2.py" >/dev/null && bad "case table AR_met2_B side factor 0.36 passes" \
    || ok "case table AR_met2_B side factor 0.36 fails"
finish
