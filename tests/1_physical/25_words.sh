#!/usr/bin/env bash
# The project's words. No text file of the repository may hold:
#   machine path  an absolute path of one machine (the roots listed in $roots below, and
#                 ~/ ...): the repository runs on other machines, and scratch folders come from
#                 $OG_RUN, $OG_BUILD or mktemp at run time (no test needs a fixed one);
#   reference file name  a reference document named by its file name in the folder it was
#                 copied from (numbered names like 002_<16 hex digits>.txt, and, where the
#                 reference folder is beside the repository, every file name in it): documents
#                 are cited by title and section, their copies live in tests/fixtures/;
#   FACTS         the machine-facts file outside the project cited as a source: a tool fact is
#                 stated where it is used, with what was measured;
#   words         phrases that were not the project's own (whose brief, issue or lead, who
#                 worked what out by hand): each was replaced by what is so in the project.
# Files read: what a commit would hold (git ls-files: tracked, and new files not ignored;
# without git, every file but .git/ and build/). Left out, and why:
#   binary files (grep -I): no prose in them;
#   tests/fixtures/: byte-for-byte copies of documents from elsewhere, not the project's words;
#   this file: it must name what it looks for;
#   .ci/run, for machine paths only: the CI entry point falls back to where this kind of
#   machine keeps the kit and the tools when the environment does not say (PDK_ROOT,
#   PYTHON_EXE, FLOW_HOME), so that CI starts on a machine that exports none of them.
# Cases: a scratch tree with one file for each kind of hit (every listed path root, word and
# name) must fail and name the kind; near misses and a clean file pass; a binary file, a
# file under .git/ and (in a git tree) an ignored build product are not read.
set -u
. "$OG_ROOT/tests/lib.sh"
self=tests/1_physical/25_words.sh

roots='work|tmp|home|opt|root|mnt|srv|scratch|data|nfs|media|Users|var/tmp|usr/local|usr/share'
# a root after start of line or a character that cannot end a relative path or a variable
# ("$(CO)/net", "../shared" and "build/tmp" are relative), and before '/' or a non-name character
machine_re="(^|[^A-Za-z0-9_.\$)}~/])/($roots)(/|[^A-Za-z0-9_.-]|\$)|(^|[[:space:]\"'=(:])~/"
numbered_re='[0-9]{3}_[0-9a-f]{16}'
facts_re='\bFACTS\b'
# (the phrases are built from their words, so that this file does not itself read as using them)
by="by h""and"
words=("lead's" "the brief" "the issue" "sign-off engineer" "leaves to us" "we take"
       "written $by" "computed $by")
# the reference folder's own file names, where it is beside the repository (not its index)
ref=${OG_REFERENCE:-$OG_ROOT/../shared/reference}
refnames=()
if [ -d "$ref" ]; then
    while IFS= read -r f; do [ "$f" = INDEX.md ] || refnames+=("$f"); done < <(ls "$ref")
fi

# files DIR: the files to read, one a line, relative to DIR
# (git only where DIR is the top of a work tree: the cases' scratch trees sit in build/, which
# the repository ignores)
files() {
    local top
    top=$(git -C "$1" rev-parse --show-toplevel 2>/dev/null)
    if [ -n "$top" ] && [ "$(cd "$top" && pwd -P)" = "$(cd "$1" && pwd -P)" ]; then
        git -C "$1" ls-files -co --exclude-standard
    else
        (cd "$1" && find . \( -name .git -o -path ./build \) -prune -o -type f -print | sed 's|^\./||')
    fi | grep -v -e '^tests/fixtures/' -e "^$self\$" | sort
}

# scan DIR: one "FAIL kind: file:line: text" a hit; exit 1 on any hit, 2 when nothing is read
scan() {
    local dir=$1 list hits=0
    list=$(files "$dir")
    [ -n "$list" ] || { echo "FAIL no files read in $dir"; return 2; }
    # grep KIND GREP_OPTIONS...: the hits of one kind, in the text files of the list
    g() {
        local kind=$1; shift
        local out
        out=$(cd "$dir" && tr '\n' '\0' <<<"$list" | xargs -0 -r grep -I -n -H "$@" 2>/dev/null)
        [ -z "$out" ] && return 0
        sed "s/^/FAIL $kind: /" <<<"$out" | cut -c1-240
        hits=$((hits + $(grep -c . <<<"$out")))
    }
    local all=$list
    list=$(grep -v '^\.ci/run$' <<<"$all")
    g "machine path" -E -e "$machine_re"
    list=$all
    g "reference file name" -E -e "$numbered_re"
    for n in "${refnames[@]}"; do g "reference file name" -F -e "$n"; done
    g "FACTS cited" -E -e "$facts_re"
    for w in "${words[@]}"; do g "not the project's words" -i -w -F -e "$w"; done
    echo "$(grep -c . <<<"$list") files read, $hits hits"
    [ $hits -eq 0 ]
}

# the repository
if out=$(scan "$OG_ROOT"); then ok "repository: $(tail -1 <<<"$out")"
else echo "$out"; bad "repository: machine paths, reference file names, FACTS or listed words (above)"; fi

# cases: CASE KIND TEXT -> a scratch tree holding TEXT in one file must fail naming KIND
cases=$OG_RUN/word_cases
rm -rf "$cases"; mkdir -p "$cases"
n=0
hit() {
    local kind=$1 text=$2 d
    n=$((n + 1)); d=$cases/hit$n; mkdir -p "$d"
    printf 'line one\n%s\n' "$text" >"$d/note.md"
    out=$(scan "$d"); rc=$?
    if [ $rc -eq 1 ] && grep -q "^FAIL $kind: note.md:2:" <<<"$out"; then ok "case '$text': $kind"
    else bad "case '$text': want a '$kind' hit on line 2, got rc $rc: $out"; fi
}
clean() {  # clean LABEL SCRIPT: SCRIPT ($1 the scratch tree) writes files that must pass
    local label=$1 d
    n=$((n + 1)); d=$cases/clean$n; mkdir -p "$d"
    bash -c "$2" _ "$d"
    out=$(scan "$d"); rc=$?
    if [ $rc -eq 0 ]; then ok "case $label: passes"; else bad "case $label: want a pass, got rc $rc: $out"; fi
}
IFS='|' read -r -a rootlist <<<"$roots"
for r in "${rootlist[@]}"; do hit "machine path" "built in /$r/someone/og (see there)"; done
hit "machine path" "PDK_ROOT=\${PDK_ROOT:-/opt/pdk}"
hit "machine path" "the router ran in /tmp"
hit "machine path" "cp x.lib ~/lib/"
hit "reference file name" "Definitions: 002_""d539b4fbf611518a.txt, rows AR_met2_A"
for f in "${refnames[@]}"; do hit "reference file name" "rows quoted from $f"; done
hit "FACTS cited" "a coarse step stretches transitions (FACTS.md)"
hit "FACTS cited" "(FACTS: pdngen)"
for w in "${words[@]}"; do hit "not the project's words" "a line with $w in it"; done
hit "not the project's words" "The Iss""ue quotes 15.6 um"
# near misses: relative paths, variables, the interpreter line, words that contain no phrase
clean "near misses" 'printf "%s\n" "#!/usr/bin/env bash" "\$(CO)/net/intact.spice" \
    "cd ../shared/reference" "build/t""mp/x and \$OG_RUN/t""mp/y" "\${root}/o""pt/x" "Do not edit $by." \
    "facts measured here" "we measured" "the issued command" "PDK_ROOT=\$PDK_ROOT" >"$1/ok.md"'
clean "a clean file" 'printf "Every citation names a document by title and section.\n" >"$1/ok.md"'
# what is not read: a binary file, .git/, tests/fixtures/, and an ignored build product in a git tree
clean "binary file with a hit" 'printf "ok\n" >"$1/ok.md"; printf "\0\1/w""ork/x FACTS\n" >"$1/blob.bin"'
clean "hit under .git/" 'printf "ok\n" >"$1/ok.md"; mkdir -p "$1/.git"; printf "/w""ork/x\n" >"$1/.git/config"'
clean "hit under tests/fixtures/" 'printf "ok\n" >"$1/ok.md"; mkdir -p "$1/tests/fixtures"; printf "/w""ork/x\n" >"$1/tests/fixtures/copy.txt"'
if command -v git >/dev/null 2>&1; then
    clean "ignored build product in a git tree" 'git -C "$1" init -q && printf "build/\n" >"$1/.gitignore" &&
        mkdir -p "$1/build" && printf "/w""ork/x\n" >"$1/build/run.log" && printf "ok\n" >"$1/ok.md"'
    n=$((n + 1)); d=$cases/git$n; mkdir -p "$d"; git -C "$d" init -q
    printf 'ok\n' >"$d/ok.md"; printf 'see /h''ome/x\n' >"$d/new.md"
    out=$(scan "$d"); rc=$?
    if [ $rc -eq 1 ] && grep -q '^FAIL machine path: new.md:1:' <<<"$out"; then ok "case new file not yet committed in a git tree: read"
    else bad "case new file not yet committed in a git tree: want a hit, got rc $rc: $out"; fi
else
    echo "(git missing: the git-tree cases are not run)"
fi
[ ${#refnames[@]} -gt 0 ] || echo "(no reference folder beside the repository: only numbered reference names are looked for)"
finish
