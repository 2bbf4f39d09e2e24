#!/usr/bin/env bash
# Copy each reference document that the project cites into tests/fixtures/, byte for byte, as
# tests/fixtures.list names it (by title). The reference folder sits beside the repository
# (../shared/reference); OG_REFERENCE names another. The document's file name is read from the
# folder's index (INDEX.md: a table whose rows hold the file name in backquotes and the title),
# so no committed file names it.
#   tests/fixtures.sh           copy, then compare each copy with its source
#   tests/fixtures.sh --check   compare only (exit 1 on a difference, 2 on an unusable input)
# Without the reference folder, --check says so and compares nothing (exit 0): CI machines
# need not have it, and the committed copies are what the tests read.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
ref=${OG_REFERENCE:-$root/../shared/reference}
list=$root/tests/fixtures.list
mode=${1:-copy}
[ -s "$list" ] || { echo "fixtures: no list $list" >&2; exit 2; }
if [ ! -d "$ref" ]; then
    if [ "$mode" = --check ]; then echo "fixtures: no reference folder beside the repository; copies not compared"; exit 0; fi
    echo "fixtures: no reference folder $ref (set OG_REFERENCE)" >&2; exit 2
fi
[ -s "$ref/INDEX.md" ] || { echo "fixtures: the reference folder has no index (INDEX.md)" >&2; exit 2; }
rc=0; n=0
while IFS=$'\t' read -r fixture title; do
    case $fixture in ''|\#*) continue ;; esac
    [ -n "$title" ] || { echo "fixtures: $fixture: no title in the list" >&2; exit 2; }
    if [ "$title" = "the specification" ]; then
        # the specification is no reference document: it sits in the shared folder itself,
        # beside the reference folder, under the name the project's guide gives it
        src=../SPEC.md
        [ -s "$ref/$src" ] || { echo "fixtures: $fixture: no specification beside the reference folder" >&2; exit 2; }
    else
    # the one index row that holds the title; its first backquoted field is the file name
    rows=$(grep -F -- "$title" "$ref/INDEX.md" | grep '^|')
    if [ "$(grep -c . <<<"$rows")" -ne 1 ]; then
        echo "fixtures: $fixture: the index has $(grep -c . <<<"$rows") rows with the title '$title' (want 1)" >&2; exit 2
    fi
    src=$(sed -n 's/^| *`\([^`]*\)`.*/\1/p' <<<"$rows")
    [ -n "$src" ] && [ -s "$ref/$src" ] || { echo "fixtures: $fixture: the index row names no readable file" >&2; exit 2; }
    fi
    if [ "$mode" != --check ]; then
        mkdir -p "$root/tests/fixtures"
        # a fresh, writable copy (the reference folder's files may be read-only)
        rm -f "$root/tests/fixtures/$fixture"
        cp "$ref/$src" "$root/tests/fixtures/$fixture" && chmod 644 "$root/tests/fixtures/$fixture"
    fi
    if cmp -s "$ref/$src" "$root/tests/fixtures/$fixture"; then
        echo "ok   tests/fixtures/$fixture is the document '$title'"
    else
        echo "FAIL tests/fixtures/$fixture differs from the document '$title' (make fixtures)"; rc=1
    fi
    n=$((n + 1))
done <"$list"
[ $n -gt 0 ] || { echo "fixtures: the list names no fixture" >&2; exit 2; }
exit $rc
