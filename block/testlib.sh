# Helpers for the block tests (tests/1_physical/3*_block_*.sh, and the damaged-input
# cases of 4*); sourced, bash.
# The block itself is in $OG_BUILD/block (make block); the cases run in $OG_RUN.
B=$OG_BUILD/block
C=$OG_ROOT/tests/cases/block
fails=0

# the OGLE views the block was built from (block.mk writes them to views.txt)
read -r _ OG_LEF _ OG_LIBDIR < "$B/views.txt"
export OG_LEF OG_LIBDIR

ok()   { echo "ok    $*"; }
bad()  { echo "FAIL  $*"; fails=$((fails + 1)); }
finish() { echo "$fails failed"; [ "$fails" -eq 0 ]; }

# metric NAME [FILE]: a figure of the flow's metrics file
metric() { awk -v k="$1" '$1 == k { print $2 }' "${2:-$B/og_block.metrics}"; }

# mini NAME [VAR=value...]: the flow on the small case design into $OG_RUN/NAME
mini() { mini_in "$OG_ROOT" "$@"; }
# mini_in TREE NAME [VAR=value...]: the same with the flow of TREE, the project or a copy of
# it that a test has damaged (tree_copy)
mini_in() {
    local tree=$1 name=$2; shift 2
    env OG_UTIL=35 OG_NETLIST="$C/mini.v" OG_TOP=mini OG_OUT="$OG_RUN/$name" OG_THREADS=1 "$@" \
        openroad -no_init -exit -log "$OG_RUN/$name.log" "$tree/block/flow.tcl" > /dev/null 2>&1
}

# tree_copy DIR: a fresh copy of what the block's scripts read from the project (block/,
# common/ and the rule tables), for a test to damage; the project itself is never changed
tree_copy() {
    rm -rf "$1"; mkdir -p "$1"
    cp -r "$OG_ROOT/block" "$OG_ROOT/common" "$OG_ROOT/template.rules" "$OG_ROOT/corners.rules" "$1/"
}

# check NAME ODB GATES [VAR=value...]: block/check.tcl; its gate lines and errors go to stdout
check() { run_check "$OG_ROOT/block/check.tcl" "$@"; }

# check_case NAME ODB GATES CASE [VAR=value...]: the same on a copy of block/check.tcl that
# applies the damage script CASE (tests/cases/block) to the database once it is loaded
# (check_copy.sh); a copy that cannot be made stops the case with a "damage:" line
check_case() {
    local name=$1 odb=$2 gates=$3 case=$4; shift 4
    mkdir -p "$OG_RUN/$name"
    bash "$C/check_copy.sh" "$OG_ROOT/block" "$case" "$OG_RUN/$name/check.tcl" ||
        { echo "    [$name] damage: no copy of check.tcl with $(basename "$case")"; return 2; }
    run_check "$OG_RUN/$name/check.tcl" "$name" "$odb" "$gates" "$@"
}

# run_check SCRIPT NAME ODB GATES [VAR=value...]
run_check() {
    local script=$1 name=$2 odb=$3 gates=$4; shift 4
    mkdir -p "$OG_RUN/$name"
    env OG_ODB="$odb" OG_GATES="$gates" OG_OUT="$OG_RUN/$name" "$@" \
        openroad -no_init -exit -log "$OG_RUN/$name.log" "$script" > "$OG_RUN/$name.out" 2>&1
    local rc=$?
    { grep -E '^(gate|case|damage)' "$OG_RUN/$name.log"; grep '^  > ' "$OG_RUN/$name.log" | head -6
      grep -E '^(Error|\[ERROR)' "$OG_RUN/$name.out"; } |
        sed "s/^/    [$name] /"
    return $rc
}

# expect pass|fail WHAT command...: the command's exit status must say pass or fail
expect() {
    local want=$1 what=$2; shift 2
    "$@"; local rc=$?
    if [ "$want" = pass ] && [ $rc -eq 0 ]; then ok "$what passes"
    elif [ "$want" = fail ] && [ $rc -ne 0 ]; then ok "$what fails, as it must"
    else bad "$what: expected $want, exit status $rc"; fi
}

# expect_fail REASON WHAT command...: the command must fail, and its output must say why
# (REASON, an extended regular expression): a case that fails for another reason (a
# missing input, a damage script that did not run) does not count as failing
expect_fail() {
    local reason=$1 what=$2; shift 2
    local out rc=0
    out=$("$@" 2>&1) || rc=$?
    if [ -n "$out" ]; then printf '%s\n' "$out" | sed 's/^/    /'; fi
    if [ $rc -ne 0 ] && grep -qE -- "$reason" <<<"$out"; then ok "$what fails, as it must (/$reason/)"
    elif [ $rc -ne 0 ]; then bad "$what fails, but not with /$reason/"
    else bad "$what: expected to fail, exit status 0"; fi
}

# input_cases INPUT COPY command...: each tests/cases/{block,signoff}/input_*.sh whose
# "# input:" line names INPUT is a deliberate damage (delete, empty, garble) of that
# input. It is applied to COPY, a fresh copy of the real input each time, and the
# command must then fail with the message of the script's "# expect:" line.
input_cases() {
    local input=$1 copy=$2; shift 2
    local _ic_case _ic_n=0 _ic_orig
    _ic_orig=$OG_RUN/input_cases.$input.orig
    cp -p "$copy" "$_ic_orig" || { bad "input $input: no copy at $copy to damage"; return; }
    for _ic_case in "$OG_ROOT"/tests/cases/block/input_*.sh "$OG_ROOT"/tests/cases/signoff/input_*.sh; do
        [ -e "$_ic_case" ] || continue
        [ "$(sed -n 's/^# input: *//p' "$_ic_case" | head -1)" = "$input" ] || continue
        _ic_n=$((_ic_n + 1))
        cp -p "$_ic_orig" "$copy"
        bash "$_ic_case" "$copy" || { bad "$(basename "$_ic_case"): damage did not apply"; continue; }
        expect_fail "$(sed -n 's/^# expect: *//p' "$_ic_case" | head -1)" "$(basename "$_ic_case" .sh)" "$@"
    done
    cp -p "$_ic_orig" "$copy"
    [ $_ic_n -gt 0 ] || bad "input $input: no damage cases"
}
