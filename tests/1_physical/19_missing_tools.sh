#!/usr/bin/env bash
# A tool that is missing stops its gate with a message naming it, never a pass: each entry
# point runs with a PATH that holds every command of this one but the tool (a scratch folder
# of links), and must exit non-zero with the tool's name in its output.
set -u
. "$OG_ROOT/tests/lib.sh"
R=$OG_ROOT; v=$OG_BUILD/cells/$CELL; cd "$OG_RUN"
without() {  # without TOOL -> a PATH of links to every command on PATH except TOOL
    local d=$OG_RUN/path_no_$1 dir f
    rm -rf "$d"; mkdir -p "$d"
    IFS=: read -ra dirs <<<"$PATH"
    for dir in "${dirs[@]}"; do
        for f in "$dir"/*; do
            [ -x "$f" ] && [ ! -d "$f" ] && [ "$(basename "$f")" != "$1" ] && [ ! -e "$d/$(basename "$f")" ] && ln -s "$f" "$d/"
        done
    done
    echo "$d"
}
expect_named() {  # LABEL TOOL CMD...
    local label=$1 tool=$2; shift 2
    out=$(PATH=$(without "$tool") timeout 300 "$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && [ $rc -ne 124 ] && grep -q "$tool" <<<"$out"; then ok "$label without $tool: exit $rc, named"
    else bad "$label without $tool: exit $rc, $(tail -2 <<<"$out" | tr '\n' ';' | cut -c1-200)"; fi
}
expect_named "cell LVS" netgen "$R/checks/lvs.sh" "$v/$CELL.lvs.spice" "$R/cells/$CELL/$CELL.spice" $CELL "$OG_RUN/l.rep"
expect_named "KLayout deck" klayout "$R/checks/klayout_drc.sh" "$v/$CELL.gds" $CELL "$OG_RUN/k.lyrdb"
expect_named "cell views" magic make -s -C "$R" BUILD="$OG_RUN/b_views" views
expect_named "Liberty" ngspice make -s -C "$R" BUILD="$OG_RUN/b_lib" "$OG_RUN/b_lib/lib/ogle__tt_025C_1v80.lib"
expect_named "block" openroad make -s -C "$R" BUILD="$OG_RUN/b_block" block
finish
