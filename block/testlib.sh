# Helpers for the block tests (tests/1_physical/3*_block_*.sh); sourced, bash.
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
mini() {
    local name=$1; shift
    env OG_UTIL=35 OG_NETLIST="$C/mini.v" OG_TOP=mini OG_OUT="$OG_RUN/$name" OG_THREADS=1 "$@" \
        openroad -no_init -exit -log "$OG_RUN/$name.log" "$OG_ROOT/block/flow.tcl" > /dev/null 2>&1
}

# check NAME ODB GATES [VAR=value...]: block/check.tcl; its gate lines go to stdout
check() {
    local name=$1 odb=$2 gates=$3; shift 3
    mkdir -p "$OG_RUN/$name"
    env OG_ODB="$odb" OG_GATES="$gates" OG_OUT="$OG_RUN/$name" "$@" \
        openroad -no_init -exit -log "$OG_RUN/$name.log" "$OG_ROOT/block/check.tcl" > /dev/null 2>&1
    local rc=$?
    grep -E '^(gate|case|damage|  > )' "$OG_RUN/$name.log" | sed "s/^/    [$name] /" | head -8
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
