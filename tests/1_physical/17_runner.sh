#!/usr/bin/env bash
# The test runner itself (tests/run), on a copy in a scratch tree: a stage with no tests
# fails, a stage that does not exist fails, a failing test fails its stage and stops the
# later ones, and a stage of one passing test passes; the last line counts them.
set -u
. "$OG_ROOT/tests/lib.sh"
t=$OG_RUN/tree
rm -rf "$t"; mkdir -p "$t/tests/1_empty" "$t/tests/2_one" "$t/tests/3_bad" "$t/tests/4_after"
cp "$OG_ROOT/tests/run" "$t/tests/run"
printf 'stage1 stage2 stage3 stage4 stage5:\n\t@true\n' >"$t/Makefile"
printf '#!/usr/bin/env bash\nexit 0\n' >"$t/tests/2_one/10_ok.sh"
printf '#!/usr/bin/env bash\necho broken on purpose\nexit 1\n' >"$t/tests/3_bad/10_fails.sh"
printf '#!/usr/bin/env bash\nexit 0\n' >"$t/tests/4_after/10_ok.sh"
run() {  # run EXPECT_RC EXPECT_LAST LABEL STAGE...
    local want=$1 last=$2 label=$3; shift 3
    out=$(OG_BUILD="$OG_RUN/b" OG_JOBS=1 bash "$t/tests/run" "$@" 2>&1); rc=$?
    got=$(tail -1 <<<"$out")
    if [ "$want" = 0 ] && [ $rc -ne 0 ] || [ "$want" != 0 ] && [ $rc -eq 0 ] || [ "$got" != "$last" ]; then
        bad "$label: exit $rc, last line '$got' (want exit ${want/1/non-zero}, '$last')"
    else ok "$label: exit $rc, '$got'"; fi
}
run 1 "1 passed, 1 failed" "stage with no tests (its build passes)" 1_empty
run 1 "1 passed, 1 failed" "stage that does not exist" 5_missing
run 0 "2 passed, 0 failed" "one passing test" 2_one
run 1 "3 passed, 1 failed" "a failing test stops later stages" 2_one 3_bad 4_after
finish
