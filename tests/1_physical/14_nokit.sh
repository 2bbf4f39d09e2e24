#!/usr/bin/env bash
# Against an unknown kit (the made-up name 'nokit') every entry point stops with a line that
# starts 'nokit:', the project's own refusal (the kit's name in it would match any message).
set -u
. "$OG_ROOT/tests/lib.sh"
check() {  # check LABEL CMD...
    local label=$1; shift
    out=$("$@" 2>&1); rc=$?
    if [ $rc -ne 0 ] && grep -q '^nokit: ' <<<"$out"; then ok "$label: nokit (rc $rc)"; else bad "$label: rc $rc: $out"; fi
}
export PDK=nokit
check "tclsh rule reader" tclsh "$OG_ROOT/common/kit.tcl"
check "python rule reader" python3 -c "import sys; sys.path.insert(0,'$OG_ROOT/common'); import rules; rules.kit()"
check "make views" make -s -C "$OG_ROOT" BUILD="$OG_RUN/b" views
# and the known kit passes the same gate
PDK=sky130A check_known=$(PDK=sky130A tclsh "$OG_ROOT/common/kit.tcl" 2>&1) && ok "sky130A accepted" || bad "sky130A refused: $check_known"
finish
